# =============================================================================
# constraint.sdc: tildar_ctrl clocks, ports and crossings (ps, fF)
# =============================================================================

current_design tildar_ctrl

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
set ref_period   1600
set pclk_period  5000
set fb16_period  1500

create_clock -name ref_in -period $ref_period [get_ports ref_in]

# Logic clock at ref_in/2 from the toggle register clk_divided. It is defined
# on the buffer after that register, because the tree builder stops on a
# generated clock at a register's own output.
create_generated_clock -name logic_clk -source [get_ports ref_in] -divide_by 2 \
  [get_pins u_clock_buffer/Y]

# register port at 200 MHz, a fast SoC peripheral bus
create_clock -name pclk -period $pclk_period [get_ports pclk]

# Both fb16 edges clock the counters, so rise-to-fall paths get half of
# 1.5 ns, the ring/16 of the fastest band that the search reaches at ff
create_clock -name fb16 -period $fb16_period [get_ports fb16]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set apb_inputs     [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs    [get_ports {prdata[*]}]
set analog_outputs [get_ports {band[*] trim[*] track_en cp_en cal_en preset_sel[*] \
                               vco_en bias_en lock search_fail ring_fail}]

# each output drives a switch bank or a bus input and its wire
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# register port: 40% of the pclk period on each side
set_input_delay  -max [expr 0.4 * $pclk_period] -clock pclk $apb_inputs
set_input_delay  -min 0                         -clock pclk $apb_inputs
set_output_delay -max [expr 0.4 * $pclk_period] -clock pclk $apb_outputs
set_output_delay -min 0                         -clock pclk $apb_outputs

# band, trim and enables settle within half a logic cycle at the analog blocks
set_output_delay -max [expr 0.5 * 2 * $ref_period] -clock logic_clk $analog_outputs
set_output_delay -min 0                            -clock logic_clk $analog_outputs

# the second divider's stage code changes with fb16
set_input_delay 0 -clock fb16 [get_ports {stage[*]}]

# rst_n is asserted at any time and released through a synchroniser in each
# domain. The pclk registers that it clears directly move only after that
# release.
set_input_delay 0 -clock logic_clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
# Every pclk crossing is a two-flop synchroniser, or a word held still from
# one handshake edge to the next, two synchroniser cycles or more
set_clock_groups -asynchronous \
  -group {pclk} \
  -group {ref_in logic_clk fb16}

# fb16 and the logic clock are bounded instead of grouped, because OpenSTA
# lets a clock group override set_max_delay. Single synchronised bits get a
# datapath of one fb16 period.
set_max_delay $fb16_period -ignore_clock_latency \
  -from [get_clocks fb16] -to [get_clocks logic_clk]
set_max_delay $fb16_period -ignore_clock_latency \
  -from [get_clocks logic_clk] -to [get_clocks fb16]
set_false_path -hold -from [get_clocks fb16] -to [get_clocks logic_clk]
set_false_path -hold -from [get_clocks logic_clk] -to [get_clocks fb16]

# The stage code picks the Gray count that is not near its own edge, which
# holds while a count reaches u_count_sync no later than one fb period
# (fb16/4) after the stage code. The bound leaves 125 ps of that period to
# the fb16 tree, which a datapath-only delay does not count.
set_max_delay [expr $fb16_period / 4 - 125] -ignore_clock_latency \
  -from [get_clocks fb16] -to [get_pins {u_count_sync.meta*/D}]

# lock is cleared at once by ref_lost from the fb16 watchdog, and is read
# through synchronisers outside
set_false_path -from [get_clocks fb16] -to [get_ports lock]
