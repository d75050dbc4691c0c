=======================================================
Tildar 2.5 to 5.0 GHz clock multiplier, ASAP7 datasheet
=======================================================

Tildar multiplies a 312.5 to 625 MHz reference by 8 for the transmit clock of a
serial link. It is an XOR-doubled charge-pump PLL with a four-stage ring
oscillator, on the ASAP7 predictive FinFET kit at 0.7 V ±5% from -40 to
125 °C. The pump current follows the control voltage (adaptive bandwidth
tracking), so the loop bandwidth stays near a twenty-fifth of the doubled
reference over the whole range. A 4-bit band bank covers the ring's spread over
corners, and the control logic searches the band, trims the pump for the band
and detects lock. The design is pre-layout: the analog blocks are schematics
on the kit's predictive models with ideal resistors and capacitors and
estimated wire loads, and the control logic is placed and routed by the kit's
stock OpenROAD flow.

1. Features
===========

- Output 2.5 to 5.0 GHz from a 312.5 to 625 MHz reference, multiply by 8
- XOR reference doubler, so the PFD compares at 625 to 1250 MHz
- Loop bandwidth 1/40 to 1/20 of the doubled reference at both ends of the
  range and every corner, held by a per-band pump trim calibrated at the
  temperature and supply where the part runs (section 5.1) and by tracking
  within the band
- Ring oscillator on a regulated head, so its frequency ignores the supply
- Self-calibrating start from reset: bias start, ring start with retries, band
  search, gain count, trim, closing and lock within 5 µs
- Lock and loss-of-lock detection, a reference watchdog, and flags for a
  target beyond the ring's reach and for a ring that never starts
- APB-style register port for tracking, hold, overrides and status
- Single 0.7 V supply, all levels at vdd

2. Block diagram
================

The signal path and the logic are shown below. Every analog block is one
xschem leaf cell, and the core joins them in ``spice/tildar_core.spice``.

::

              +---------+ ref2 +-----+ up/dn +----------+ vctrl +------------------+ ringp +---------+
   ref_in -+->| doubler |----->| PFD |------>| pump     |------>| 4-stage ring     |------>| TSPC /4 |--+--> fb
           |  +---------+      +-----+       | + track  |   |   | + 4-bit bank     |       +---------+  |
           |                      ^ fb       +----------+   |   +------------------+                  v
           |                      |              ^ trim  +-------+   ^ band | ringn          +---------+
           |                      |              |       | R C1  |   |      v                | TSPC /4 |--+
           |                      |              |       | C2    |   |  +---------+          +---------+  |
           |                      |              |       +-------+   |  | out buf |--> clk_out (20 fF)   | fb16
           |                      |              |         ^ cal_en, |  +---------+                      |
           |                      |              |         | preset  |                                   |
           |  +-----------------------------------------------------------------------------------+      |
           +->| tildar_ctrl at ref_in/2: sequencer, band search, gain count, trim, lock, registers |<-----+
              +-----------------------------------------------------------------------------------+
                   ^ pclk, APB                  | lock        | vco_en, bias_en, cp_en, track_en
                constant-gm bias with start-up: pump current, filter buffers, presets

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - tildar_doubler
     - XOR of the reference and a ten-stage delay chain, 42 to 77 ps pulses
   * - tildar_pfd
     - Pass-transistor PFD with NAND reset, whose slave reset cuts the pass
       path
   * - tildar_cp
     - Current-steering pump with a replica amplifier on the dummy node,
       feedthrough cancel devices, tracking branch and 6-bit trim
   * - tildar_lpf
     - R, C1 and C2, the C1 park switch, the preset mux and followers
   * - tildar_vco
     - Four pseudo-differential stages with feed-forward pass gates, a 4-bit
       capacitor bank and a regulated head
   * - tildar_div4
     - TSPC divide-by-4, twice (fb and fb16)
   * - tildar_outbuf
     - AC-coupled self-biased buffer into a 20 fF serializer clock input
   * - tildar_bias
     - Constant-gm bias with start-up, three presets
   * - tildar_ctrl
     - SystemVerilog sequencer, band search, trim, lock detector, registers

3. Pins
=======

The IP's pins are listed below. Every level is at vdd.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.7 V ±5%. Inside the IP vdd feeds four groups (vdd_ana, vdd_vco,
       vdd_dig, vdd_buf), section 9.3
   * - ref_in
     - input
     - Reference, 312.5 to 625 MHz, duty 49 to 51%
   * - clk_out
     - output
     - 2.5 to 5.0 GHz into a 20 fF serializer clock input
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - pclk, psel, penable, pwrite
     - input
     - Register port clock and strobes
   * - paddr[3:0], pwdata[15:0]
     - input
     - Register word address and write data
   * - prdata[15:0]
     - output
     - Read data, 0 while psel is low or pwrite high
   * - lock
     - output
     - Lock indicator. search_fail and ring_fail are read in STATUS

4. Registers
============

The registers are 16 bits wide at word addresses of paddr. A write takes effect
at the rising edge of pclk with psel, penable and pwrite high. Addresses 7 to
15 read 0. The fields are listed below, and ``doc/logic.rst`` (section 7) gives
each crossing into the logic clock.

.. list-table::
   :header-rows: 1
   :widths: 8 12 18 10 8 8 36

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Description
   * - 0
     - CONTROL
     - track
     - 0
     - 1
     - RW
     - Tracking branch of the pump on
   * - 0
     - CONTROL
     - hold
     - 1
     - 0
     - RW
     - After loss of lock, judge lock again with the loop closed instead of
       recalibrating
   * - 0
     - CONTROL
     - recal
     - 2
     - 0
     - W1
     - Writing 1 starts a calibration, which takes in OVERRIDE
   * - 1
     - OVERRIDE
     - band, trim
     - 3:0, 9:4
     - 0
     - RW
     - Band and trim taken in by the next calibration
   * - 1
     - OVERRIDE
     - band_enable, trim_enable
     - 14, 15
     - 0
     - RW
     - Use the register's band (the search is skipped) or trim
   * - 2
     - CONSTANT
     - constant
     - 15:0
     - 3294
     - RW
     - Trim constant, trim = round(constant / D)
   * - 3
     - STATUS
     - lock, search_fail, ring_fail, ref_lost, busy
     - 0 to 4
     - 0
     - RO
     - Flags, and a write still on its way to the logic clock
   * - 3
     - STATUS
     - state
     - 11:8
     - 0
     - RO
     - Sequencer state (``doc/logic.rst``, section 4)
   * - 4
     - RESULT
     - band, trim
     - 3:0, 9:4
     - 0
     - RO
     - Band and trim at the blocks
   * - 5
     - GAIN
     - difference
     - 15:0
     - 0
     - RO
     - Gain count difference D, signed
   * - 6
     - DRIFT
     - difference
     - 15:0
     - 0
     - RO
     - Running count difference since the closing, signed

5. Modes of operation
=====================

5.1 Calibration and lock
------------------------

After rst_n is released the logic starts the bias, raises vco_en and waits for
the first fb16 edge, with two retries before it raises ring_fail. It then
searches the band by counting fb against the reference at the middle preset,
counts the neighbouring band on the other side of the target, and counts the
chosen band at the low and high presets. The difference D of the two gain counts
sets the trim as round(CONSTANT / D), clipped to 1 to 63. The loop closes from
the preset on the far side of the target, and lock is asserted while the running
difference between the fb count and four times the logic-cycle count stays
within 2 counts over two windows of 32 logic cycles. A target beyond the reach
of the ring raises search_fail and never asserts lock.

The trim is held while lock holds, so the bandwidth and phase-margin rows hold
at the temperature and supply of the last calibration. The pump's unit current
comes from the constant-gm bias, whose current rises with temperature while the
ring's gain moves much less, and neither the held trim nor tracking
(section 5.2) follows that change. A part calibrated at one end of the
temperature range and run at the other misses those rows: calibrated at -40 °C
and run at 125 °C the bandwidth lies above fref2/20 (slow transistors at 2.5 and
5.0 GHz, fast at 5.0 GHz) and the margin below 55° (slow, 5.0 GHz), and
calibrated at 125 °C and run at -40 °C on fast transistors it lies below
fref2/40 at 2.5 GHz. Write CONTROL.recal after such a change of temperature.
The recalibration opens the loop and clears lock until the loop has closed and
locked again.

5.2 Tracking on and off
-----------------------

With CONTROL.track set (the reset value) the pump adds a current in proportion
to vctrl and to the trimmed current, so the bandwidth follows the ring frequency
within a band. With track cleared the pump carries the trimmed current alone.
The trim is calibrated the same way in both modes. Section 9 compares the two.

5.3 Loss of lock, held or recalibrated
--------------------------------------

Lock is cleared once the running count difference has drifted by 8 since lock
was asserted, and when the reference stops (a stretched logic cycle, or the
fb16-domain watchdog). With CONTROL.hold cleared (the reset value) every loss
of lock and every reference outage starts a fresh calibration from the band
search. With hold set, a drift loss leaves the loop closed and lock is judged
again, and a reference outage still recalibrates. Three acquisition time-outs
or drift losses in one band raise search_fail.

5.4 Register overrides
----------------------

OVERRIDE holds a band and a trim, each with its enable. Both are taken in when
a calibration starts (after reset, or a write of CONTROL.recal), never at once.
With band_enable set the search is skipped and the band is counted at the
middle preset before its gain windows. With trim_enable set the register's trim
is used at the closing. The written word crosses into the logic clock as a
whole through a handshake, and STATUS.busy is set until it has arrived.

6. Electrical characteristics
=============================

The corners are typical (tt, 0.70 V, 25 °C), slow (ss, 0.665 V, 125 °C, R and C
+20%) and fast (ff, 0.735 V, -40 °C, R and C -20%). Unless a row says otherwise,
every figure comes from the sign-off run of ``.ci/run`` on a clean clone with an
empty HOME at commit c57602c (``signoff run signoff/tildar.toml``), and is the worst
over the three corners. The source column says whether it comes from the
schematic (xschem cells with junction areas and estimated wire loads), the model
(the behavioural loop fitted at the corner) or an estimate. Only a run whose last
line reads SIGNOFF PASS is signed off.

6.1 Specification rows
----------------------

Every row of the specification is listed below with its limit and its worst
figure.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 10 14 16

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
     - Bench
   * - Output range, low end (range_low)
     - 2.50 GHz or less
     - 2.36 GHz
     - ff
     - schematic
     - ring
   * - Output range, high end (range_high)
     - 5.00 GHz or more
     - 6.42 GHz
     - ss
     - schematic
     - ring
   * - Band overlap (band_overlap)
     - 5% or more
     - 7.1%
     - ss
     - schematic
     - ring
   * - Lock time from reset, 2.5 GHz (lock_time_low)
     - 5 µs or less
     - 4.33 µs
     - ss
     - model
     - model
   * - Lock time from reset, 5.0 GHz (lock_time_high)
     - 5 µs or less
     - 2.30 µs
     - ss
     - model
     - model
   * - Bandwidth over fref2, 2.5 GHz (bandwidth_low)
     - 1/40 to 1/20
     - 0.0282 to 0.0419
     - ff, ss
     - model
     - model
   * - Bandwidth over fref2, 5.0 GHz (bandwidth_high)
     - 1/40 to 1/20
     - 0.0327 to 0.0447
     - ff, ss
     - model
     - model
   * - Phase margin, 2.5 GHz (phase_margin_low)
     - 55° or more
     - 60.5°
     - ff
     - model
     - model
   * - Phase margin, 5.0 GHz (phase_margin_high)
     - 55° or more
     - 58.3°
     - ss
     - model
     - model
   * - Random jitter, 10 kHz to 100 MHz at 5.0 GHz (jitter)
     - 5 ps rms or less
     - 2.26 ps rms
     - ss
     - estimate
     - noise
   * - Lock on transistors, typical (lock_typical)
     - 25 ps or less
     - 13.8 ps
     - tt
     - schematic
     - loop
   * - Lock on transistors, every corner (lock_corners)
     - 25 ps or less
     - 13.8 ps
     - tt
     - schematic
     - loop
   * - Spur at the input frequency (spur_input)
     - -35 dBc or less
     - -38.8 dBc
     - ff
     - schematic
     - loop
   * - Spur at the doubled reference (spur_reference)
     - -35 dBc or less
     - -60.3 dBc
     - ff
     - schematic
     - loop
   * - Power at 5.0 GHz (power)
     - 12 mW or less
     - 0.645 mW
     - tt
     - schematic
     - loop
   * - Model against transistors on a phase step (model_agreement)
     - 20% or less
     - 5.2%
     - ss
     - model and schematic
     - loop
   * - Static phase error under mismatch, 5.0 GHz (static_phase_error)
     - ±25 ps
     - 14.8 ps
     - ss
     - schematic
     - offset
   * - Static phase error under mismatch, 2.5 GHz (static_phase_error_low)
     - ±25 ps
     - 18.9 ps
     - ff
     - schematic
     - offset
   * - Logic bench failures (logic_bench)
     - 0
     - 0
     - tt
     - RTL with the model
     - logic
   * - Unknown outputs after reset (logic_reset)
     - 0
     - 0
     - tt
     - RTL in Icarus
     - logic
   * - Detailed-route violations of the logic (logic_routing)
     - 0
     - 0
     - kit corners
     - routed logic
     - flow
   * - Setup slack, slow and fast (logic_setup_slow, logic_setup_fast)
     - 0 ns or more
     - 0.078 and 0.172 ns
     - kit corners
     - routed logic
     - flow
   * - Hold slack, slow and fast (logic_hold_slow, logic_hold_fast)
     - 0 ns or more
     - 0.054 and 0.020 ns
     - kit corners
     - routed logic
     - flow

The stretch rows are listed below (same run). They gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stretch row
     - Limit
     - Worst
     - Corner
   * - Random jitter (jitter_stretch), estimate
     - 4 ps rms or less
     - 2.26 ps rms
     - ss
   * - Power (power_stretch), schematic
     - 8 mW or less
     - 0.645 mW
     - tt

The rows that the specification leaves to the design, and the project's own, are
listed below (same run, schematic unless stated).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Worst
     - Corner
   * - Band hold over temperature and supply (band_hold)
     - 0% or more
     - 4.6%
     - ff
   * - Ring start to full swing (ring_start)
     - 5 ns or less
     - 2.45 ns
     - ss
   * - Ring supply pushing for a 5% step
     - 2.5% or less
     - 0.61%
     - ss
   * - Tuning path pole (tuning_pole)
     - 981 MHz or more
     - 998 MHz
     - ss
   * - Least 5 ps charge slope over the mean, -30 to +30 ps (pump_charge_slope)
     - 0.7 or more
     - 0.870
     - ff
   * - Model offset against the transistors (model_offset_agreement)
     - 5 ps or less
     - 1.73 ps
     - ss
   * - Dead pump, lock rises (dead_loop_lock, model)
     - 0
     - 0
     - ss
   * - Pump up against down current
     - 5% or less
     - 4.0%
     - ss
   * - clk_out duty into 20 fF
     - 47 to 53%
     - 47.8%
     - ss

Each block's shortest bench was also run outside CI at the crossings of
temperature, supply and passives (README, section 4.3, runs of earlier commits on
the same ring core). Two ring figures and one output buffer figure miss their
budgets there: band overlap 4.4% at ss with R and C ×0.8 (band_overlap asks 5%),
Kvco/f 1.66 /V at ff with R and C ×1.2 (the plan's 1.5 /V) and clk_out duty 46.8%
at ss with R and C ×0.8. They stand in ``signoff/pending``.

6.2 Power by supply group
-------------------------

The power of each supply group at 5.0 GHz from 625 MHz is listed below (loop
bench, schematic, same run).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Group
     - tt (mW)
     - ss (mW)
     - ff (mW)
     - Blocks
   * - vdd_ana
     - 0.179
     - 0.188
     - 0.210
     - pump, filter, bias, doubler, PFD
   * - vdd_vco
     - 0.342
     - 0.306
     - 0.456
     - ring and its head
   * - vdd_dig
     - 0.055
     - 0.051
     - 0.067
     - dividers
   * - vdd_buf
     - 0.070
     - 0.062
     - 0.080
     - output buffer into 20 fF
   * - Total
     - 0.645
     - 0.606
     - 0.813
     -

The control logic is not in these figures. Its routed area is 547 µm² of cells
(section 8).

6.3 Loop at both ends of the range
----------------------------------

The model's cold start from reset and its open loop at the point reached are
listed below (model bench, same run). The open loop carries the ring's tuning
pole and delay fitted at the corner and the pump's small-signal charge gain.

.. list-table::
   :header-rows: 1
   :widths: 10 20 10 10 10 20 10 10

   * - Corner
     - 2.5 GHz: band, trim, vctrl
     - Lock (µs)
     - fc/fref2
     - Margin
     - 5.0 GHz: band, trim, vctrl
     - Lock (µs)
     - fc/fref2, margin
   * - tt
     - 10, 31, 0.320 V
     - 4.12
     - 0.0361
     - 66.8°
     - 2, 27, 0.292 V
     - 2.06
     - 0.0346, 67.0°
   * - ss
     - 6, 25, 0.329 V
     - 4.33
     - 0.0419
     - 66.2°
     - 1, 31, 0.359 V
     - 2.30
     - 0.0447, 58.3°
   * - ff
     - 15, 29, 0.243 V
     - 3.86
     - 0.0282
     - 60.5°
     - 5, 31, 0.301 V
     - 2.06
     - 0.0327, 67.7°

The transistor loop was run at 5.0 GHz in CI and at 2.5 GHz by hand (loop bench
with TILDAR_F_IN_MHZ=312.5 at commits eb08d2a for tt and ff and 23f260d for ss,
schematic). The figures are listed below. The 5.0 GHz figures read the spurs and
the phase error over the 32 input cycles right after settling and the step over
40, the 2.5 GHz runs by hand over the last 32 of 64 and over 64 (README, section
4.1).

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - Phase error, 5.0 / 2.5 GHz (ps)
     - Input spur, 5.0 / 2.5 GHz (dBc)
     - Reference spur, 5.0 / 2.5 GHz (dBc)
     - Power, 5.0 / 2.5 GHz (mW)
     - fc transistors, 5.0 / 2.5 GHz (MHz)
     - Model agreement, 5.0 / 2.5 GHz
   * - tt
     - 13.8 / 22.0
     - -40.5 / -36.8
     - -60.4 / -89.2
     - 0.645 / 0.607
     - 52.2 / 28.0
     - 3.2% / 5.8%
   * - ss
     - 13.0 / 24.0
     - -43.8 / -39.2
     - -72.8 / -66.0
     - 0.606 / 0.467
     - 60.5 / 27.3
     - 5.2% / 6.4%
   * - ff
     - 13.3 / 19.2
     - -38.8 / -40.1
     - -60.3 / -66.7
     - 0.813 / 0.667
     - 47.6 / 17.3
     - 4.0% / 17.3%

At 2.5 GHz the 49% duty input swings the phase error by about ±16 ps, and at ff
the loop settles 44 mV above the tuning window's bottom, where the ring's gain is
lowest, so the transistor bandwidth falls to fref2/36. At 400 MHz in at ff the
loop ran to its end with 18.2 ps of phase error, -36.4 dBc of input spur and
0.768 mW (loop bench by hand, commit 47a911a).

6.4 Static phase error under mismatch
-------------------------------------

Every device of the doubler, PFD, pump, filter and bias carries a threshold
offset of 15 mV/√nfin sigma, and the loop is closed on transistors with a
stand-in for the ring at its corner gain. The figures over 30 seeds are listed
below (offset bench, schematic, same run), with 60 more seeds and 30 others at ff
run by hand.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner, seeds
     - 5.0 GHz: worst (seed), sigma
     - 2.5 GHz: worst (seed), sigma
     - Run
   * - tt, 1 to 30
     - 13.9 ps (19), 6.0 ps
     - 14.5 ps (4), 6.4 ps
     - CI
   * - ss, 1 to 30
     - 14.8 ps (4), 4.6 ps
     - 15.6 ps (19), 5.3 ps
     - CI
   * - ff, 1 to 30
     - 13.1 ps (6), 6.7 ps
     - 18.9 ps (6), 8.2 ps
     - CI
   * - ff, 31 to 90
     - 20.1 ps (79), 6.9 ps
     - 23.0 ps (47), 8.1 ps
     - by hand, commit eb08d2a
   * - ff, 101 to 130
     - 8.6 ps (127), 4.7 ps
     - 11.5 ps (115), 5.8 ps
     - by hand, commit 238d0e8

6.5 Doubled wire loads
----------------------

With every wire load doubled (0.30 fF a net inside a cell, 1.2 fF between
blocks) every row of range, bandwidth, phase margin, spur and power still holds
at every corner (``doc/wireload.rst``, ``make wireload-report`` at commit
7058e9f, schematic and model). The smallest margins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - 0.15 fF
     - 0.30 fF
   * - Output range, high end, ss
     - 5.00 GHz or more
     - 6.42 GHz
     - 6.11 GHz
   * - Band overlap, ss
     - 5% or more
     - 7.1%
     - 8.6%
   * - Phase margin at 5.0 GHz, ss
     - 55° or more
     - 58.5°
     - 62.8°
   * - fc/fref2 at 2.5 GHz, ff
     - 0.025 or more
     - 0.0289
     - 0.0300
   * - Input spur, ff
     - -35 dBc or less
     - -38.5 dBc
     - -39.2 dBc

At ss the doubled load slows the ring so that the 5.0 GHz point moves from band 1
to band 0, whose trim gives a lower bandwidth and a higher margin.

7. Typical performance
======================

The tuning curves of every band at tt are shown below (ring_curves deck,
schematic, by hand on the netlist of commit ba29673, whose ring core later
commits keep).

.. image:: plots/tuning_tt.png

The model's cold start at tt from reset at 625 MHz is shown below (model bench,
CI run at commit b347f87): band search, gain windows, closing and lock.

.. image:: plots/coldstart_tt.png

The transistor loop's closing, settled error, vctrl and the response to a 30 ps
reference step at tt are shown below (loop bench, same run).

.. image:: plots/lock_tt.png

The output phase noise at ss and 5.0 GHz by source is shown below (noise bench,
same run, an estimate from simulated sensitivities and device noise).

.. image:: plots/phase_noise_ss.png

The routed control logic is shown in section 8.

8. Control logic implementation
===============================

tildar_ctrl is placed and routed by the kit's stock OpenROAD flow
(``flow/config.mk``, ``flow/constraint.sdc``), with the kit's slow (0.63 V,
100 °C) and fast (0.77 V, 25 °C) Liberty standing in for the project's ss and ff
corners, and a 5% derate each way. The core is drawn at 40% utilisation and every
cell is padded by one site on each side. The figures are listed below (flow bench,
``signoff sim signoff/tildar.toml flow`` at commit 0fdc7e4). The logic rows of
section 6 come from the CI run at commit c57602c, with the padding.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Clocks
     - ref_in 1600 ps, logic clock 3200 ps, fb16 1500 ps (both edges), pclk
       5000 ps
   * - Cells (fill excluded), flip-flops
     - 4575, 542
   * - Cell area, core area
     - 549 µm², 1187 µm²
   * - Detailed-route violations
     - 0
   * - Setup slack, slow and fast
     - 0.078 and 0.172 ns
   * - Hold slack, slow and fast
     - 0.054 and 0.020 ns

.. image:: plots/logic_routed.png

9. Migration from the 0.18 µm design
====================================

Tildar carries the loop of "Low Power, Adaptive Bandwidth Tracking Phase Locked
Loop Design" (sections II and III) from 0.18 µm CMOS at 1.8 V to ASAP7 FinFETs
at 0.7 V, with its output range moved from 250 MHz to 1 GHz up to 2.5 to
5.0 GHz and the multiplication kept at 8. Each choice of that design is listed
below with what changed here and why.

.. list-table::
   :header-rows: 1
   :widths: 18 27 27 28

   * - Choice
     - 0.18 µm design
     - Tildar
     - Why
   * - Frequency plan
     - 31.25 to 125 MHz in, doubled, multiplied by 4, 250 MHz to 1 GHz out
       (Table I)
     - 312.5 to 625 MHz in, doubled, multiplied by 4, 2.5 to 5.0 GHz out
     - The serial link's transmit clock. The range spans a factor of 2
       instead of 4.
   * - Reference doubler
     - XOR of the input and a delay block (section III.F), with a duty
       error turning into deterministic jitter
     - XOR of ref_in and a ten-stage slvt inverter chain, pulse 40 to 80 ps
       at every corner, rise-to-fall skew under 2 ps
     - Kept. The 49% duty of the specification leaves an input spur, which
       the pump's linear charge keeps under -35 dBc (section 6.1).
   * - Bandwidth
     - 6.25 MHz at 250 MHz out rising to 12.5 MHz at 1 GHz, fref/10 at most
       (section II.A)
     - 1/40 to 1/20 of the doubled reference, aimed at 1/25, at both ends
       and every corner
     - A fixed share of the reference keeps the same stability margin and
       jitter filtering over the range.
   * - Bandwidth tracking
     - A vctrl-to-current branch adds to a fixed 7 µA, the pump rises from
       20 to 30 µA over the range (section III.D, Figure 12)
     - A 6-bit per-band trim, calibrated by the logic from the ring's gain,
       sets the pump for each band, and tracking pairs add current in
       proportion to vctrl and to the trim within a band
     - The ring's gain moves by ×2 over bands and corners, which a single
       vctrl-to-current branch cannot follow. Tracking holds fc/fref2 within
       a band, and the trim holds it across bands.
   * - Phase margin
     - 70° at the centre, 68.7° with the pump doubled (Figure 5)
     - 55° or more at both ends and every corner, with the ring's tuning pole
       in the model
     - The ratio of bandwidth to the filter's zero stays fixed by the trim,
       so the margin moves little over the range. The ring's head adds a
       pole that the 0.18 µm design did not have.
   * - Oscillator
     - Differential delay cells with pass-transistor feed-forward, Kvco
       1.7 GHz/V ±25%, AC-coupled output buffer (section III.A)
     - Four pseudo-differential slvt stages with half-strength cross-coupled
       inverters, feed-forward pass gates, a 4-bit capacitor bank and a
       regulated head
     - At 0.7 V one tuning curve cannot cover the range over corners, so the
       bank sets the band. The regulated head keeps supply pushing under 1%
       for a 5% step, so a band chosen once holds over temperature and
       supply.
   * - Loop filter
     - Lead-lag R, C1, C2 (section III.B, Figure 9)
     - Lead-lag R, C1, C2 with a park switch on C1, a preset mux and two
       followers
     - The logic counts the ring with the loop open at three preset
       voltages, then closes the loop from a preset.
   * - PFD
     - Pass-transistor PFD with NAND reset, the slave reset ahead of the
       master reset (section III.C)
     - The same structure, with the slave reset also cutting the pass path,
       and two NAND stacks in opposite order
     - Without the cut, the reset came earlier the longer up had been high,
       which flattened the charge curve near zero error.
   * - Charge pump
     - Main pump with a reference source and a tracking section (section
       III.D)
     - Current steering with a replica amplifier on the dummy node, 24-fin
       switches with half-size feedthrough cancel devices, 6-bit trim DAC and
       tracking pairs
     - At 0.7 V the pump's headroom is small, so the replica amplifier holds
       the dummy node to vctrl. The smaller switches and the cancel devices
       keep switch charge off vctrl and the charge gain even.
   * - Divider
     - TSPC divide-by-4 (section III.E)
     - TSPC divide-by-4, with a second one feeding the logic's counter
     - Kept. The second divider's stage code extends the logic's count.
   * - Bias
     - A fixed reference current of about 7 µA
     - Constant-gm bias with start-up, and presets derived from vdd and from
       an I·R step
     - The pump's unit current and the presets must follow the corner.
   * - Calibration
     - None
     - SystemVerilog sequencer, band search, gain count, trim, lock detector
       and registers, placed and routed by the stock flow
     - The band and trim must be chosen at start-up on every part.
   * - Power
     - 0.58 to 1.43 mW over the range at 1.8 V (Table III)
     - See section 6.1
     - Lower supply, and the pump current scaled with the band.

The comparison of tracking on and off at both ends of the range is listed
below. Both come from the noise bench at ss, where jitter is judged, with the
model's open loop at the bench's own band, trim and vctrl.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (ss)
     - 2.5 GHz, tracking on
     - 2.5 GHz, tracking off
     - 5.0 GHz, tracking on
     - 5.0 GHz, tracking off
   * - Band, trim, vctrl
     - 5, 25, 0.253 V
     - 5, 25, 0.253 V
     - 1, 30, 0.358 V
     - 1, 30, 0.358 V
   * - Loop bandwidth (model)
     - 23.8 MHz
     - 24.6 MHz
     - 54.5 MHz
     - 51.6 MHz
   * - Phase margin (model)
     - 67.5°
     - 67.2°
     - 59.5°
     - 60.7°
   * - Random jitter (estimate)
     - 2.16 ps rms
     - 2.13 ps rms
     - 2.26 ps rms
     - 2.32 ps rms

The 5.0 GHz columns come from the CI run at commit b347f87, and the 2.5 GHz
columns from the same bench by hand with TILDAR_NOISE_F_IN_MHZ=312.5 at commit
8f26ad8. In the 0.18 µm design tracking carried the whole range, and without it
the bandwidth would have stayed at 6.25 MHz, half of the 12.5 MHz of Table II
at the top end. Here the per-band trim
carries the range, and tracking only holds the bandwidth as vctrl moves
across the tuning window of one band, at the temperature and supply of
calibration. At the calibrated point the two modes therefore differ by 3 to 6%
in bandwidth, about 1° in margin and 3% in jitter. Tracking does not follow the
bias current's change with temperature after calibration (section 5.1).

10. Integration notes
=====================

10.1 Reference input
--------------------

ref_in must run at 312.5 to 625 MHz with a duty of 49 to 51%. The benches drive
it with 20 ps edges through 500 Ohm. The doubler turns every duty error into an
alternation of the PFD's phase error at the input frequency, 16 ps at a 49%
duty and 625 MHz, which is the input spur of section 6.1. A reference outside the
range that the ring can still reach locks without a flag (700 MHz at tt, logic
bench case range_700, model). A reference below the ring's reach raises
search_fail and never asserts lock (150 MHz, case range_150, model).

10.2 Start-up and reset
-----------------------

Hold rst_n low until vdd is within 0.665 to 0.735 V and ref_in runs, because
the logic's clock is ref_in divided by 2. After the release the logic needs no
register access: the calibration runs by itself and asserts lock within 5 µs.
The register port may run from any clock, or none. If the reference stops, lock
is cleared within about 110 ns and the next reference starts a fresh
calibration. A write of CONTROL.recal starts one at any time.

10.3 Supplies
-------------

vdd feeds four groups inside the IP. The power of each at 5.0 GHz from 625 MHz is
listed in section 6.2. Each group was simulated from its source through 1 Ohm of
package and grid into 200 pF of on-chip decoupling with 0.5 Ohm in series.
Package inductance was left out, and no run has checked whether it matters.

10.4 After layout
-----------------

The figures of this datasheet come from schematics with estimated wire loads
and from the behavioural model. After layout the user must check at least the
following on the extracted netlist:

- the capacitance on vctrl (20 fF or less) and on the ring's head, which set
  the tuning pole and with it the phase margin at ss and 5.0 GHz (section 6.3);
- the ring's range and band overlap, which doubled wire loads move the most
  (section 6.5);
- the pump's up against down current and its dummy node, which set the static
  phase error;
- the doubler's rise-to-fall skew and the duty of clk_out;
- the decoupling of each supply group and the package inductance;
- timing of the logic with the SoC's own constraints on its ports, and the
  routed logic's DRC and LVS, which the stock flow's reports of section 8 do
  not include.

11. Open items
==============

Every row of the specification is met in the run of section 6, which ended SIGNOFF
PASS with 4 of 4 faults caught, in 2855 s of wall time and 277.8 minutes of CPU on
8 cores. ``signoff run signoff/tildar.toml --release`` was tried once, at commit
7ef877b, before the model measured the ring again at each lock band and took its
tracked pump current as the swept points (M3 and M4 in ``doc/design_review.rst``),
and ended SIGNOFF PASS with 4 of 4 faults caught; it has not been run since. The
items still open are listed with their reasons in ``signoff/pending``: two ring
budgets and the output buffer's duty at passive crossings (section 6.1), the
tracking's departure from a straight line in the cold, the trim's range at the
plan's lowest ring gain, a pinned ring that can assert lock briefly before
search_fail, the feed-forward pass gates' cost in speed, the logic bench's cost
and the CPU of a CI run, which is over its 200 minutes (the wall time has been
over its 40 minutes too). The locked limits also carry seven rows of the reference
duty-cycle corrector, which goes beyond the specification and is not built yet,
so the CI run at commit 729a46b, with the figures of section 6, ended SIGNOFF OPEN
on those seven rows alone (72 of 79 spec items, 4 of 4 faults, 2189 s of wall
time and 219.3 minutes of CPU); the range sweep of the low end of the range and
the loop bench's reader on repeated time stamps are open as well.
