Tildar output buffer bench: tildar_outbuf into the 20 fF serializer clock
* =============================================================================
* outbuf.sp: swing, duty, power and coupling of the output buffer
* =============================================================================

.param swing_low=0.45 shift=0.1
.options method=trap

* C1 and C2 of the cell scale with the corner; naming the scales here lets a
* crossing set them
.csparam capscale = {cap_scale}
.csparam resscale = {res_scale}

* ------------------------------------------------------------------------------
* Stand-in clock behind 1 kOhm
* ------------------------------------------------------------------------------
* A trapezoid from lo to hi whose duty is taken at the midpoint, starting on a
* rising edge at its own mean. A repeated pwl stalled the ring run on its
* breakpoints, so the wave is a pulse with a negative delay.
.subckt bench_clock out lo=0 hi=0.7 duty=0.5 freq=5e9 edge=25p
Vsrc  src  0  pulse({lo} {hi} {-duty*edge} {edge} {edge} {duty/freq-edge} {1/freq})
Rsrc  src  out  1k
.ends

* ------------------------------------------------------------------------------
* DC-coupled reference, the buffer's three stages without the coupling
* ------------------------------------------------------------------------------
.subckt bench_direct in out vdd vss
Np1 first  in     vdd vdd pmos_lvt l=20n nfin=1  asej='1*7.29e-16'  adej='1*7.29e-16'  psej='1*1.08e-7'  pdej='1*1.08e-7'
Nn1 first  in     vss vss nmos_lvt l=20n nfin=1  asej='1*7.29e-16'  adej='1*7.29e-16'  psej='1*1.08e-7'  pdej='1*1.08e-7'
Np2 second first  vdd vdd pmos_lvt l=20n nfin=5  asej='5*7.29e-16'  adej='5*7.29e-16'  psej='5*1.08e-7'  pdej='5*1.08e-7'
Nn2 second first  vss vss nmos_lvt l=20n nfin=5  asej='5*7.29e-16'  adej='5*7.29e-16'  psej='5*1.08e-7'  pdej='5*1.08e-7'
Np3 out    second vdd vdd pmos_lvt l=20n nfin=17 asej='17*7.29e-16' adej='17*7.29e-16' psej='17*1.08e-7' pdej='17*1.08e-7'
Nn3 out    second vss vss nmos_lvt l=20n nfin=16 asej='16*7.29e-16' adej='16*7.29e-16' psej='16*1.08e-7' pdej='16*1.08e-7'
Cw_first  first  vss {cwire}
Cw_second second vss {cwire}
.ends

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd           vdd       0  {vdd}
Vfull_supply  vdd_full  0  pwl(0 0 20p {vdd})
Vlow_supply   vdd_low   0  pwl(0 0 20p {vdd})
Vstandin      vdd_standin 0 pwl(0 0 20p {vdd})
Vring_supply  vdd_ring  0  pwl(0 0 20p {vdd})
Vdirect       vdd_direct 0 pwl(0 0 20p {vdd})

* ------------------------------------------------------------------------------
* Stand-in inputs
* ------------------------------------------------------------------------------
* full and low hold the swing rows at exactly 5 GHz, since the ring's band and
* vctrl for a given frequency move with every corner. skew (45% duty, full
* swing) and shift (low swing, 0.1 V above mid-rail) each also drive the
* DC-coupled reference, which shows what the coupling does. Every stand-in
* buffer powers up from a 20 ps ramp, because the operating point of all of
* them together fails at ss and -40 C, and settles for 20 ns (six times R
* times C1 at the slowest crossing) before it is measured.
xsrc_full    in_full    bench_clock  lo=0                   hi={vdd}
xsrc_low     in_low     bench_clock  lo={(vdd-swing_low)/2} hi={(vdd+swing_low)/2}
xsrc_low25   in_low25   bench_clock  lo={(vdd-swing_low)/2} hi={(vdd+swing_low)/2} freq=2.5e9
xsrc_skew    in_skew    bench_clock  lo=0                   hi={vdd}  duty=0.45
xsrc_shift   in_shift   bench_clock  lo={(vdd-swing_low)/2+shift} hi={(vdd+swing_low)/2+shift}

* ------------------------------------------------------------------------------
* Buffers into the serializer clock input
* ------------------------------------------------------------------------------
xfull     in_full   clk_full    vdd_full  0  tildar_outbuf
xlow      in_low    clk_low     vdd_low   0  tildar_outbuf
xlow25    in_low25  clk_low25   vdd_standin 0  tildar_outbuf
xskew     in_skew   clk_skew    vdd_standin 0  tildar_outbuf
xshift    in_shift  clk_shift   vdd_standin 0  tildar_outbuf
xdskew    in_skew   dc_skew     vdd_direct 0  bench_direct
xdshift   in_shift  dc_shift    vdd_direct 0  bench_direct

Cl_full    clk_full    0  20f
Cl_low     clk_low     0  20f
Cl_low25   clk_low25   0  20f
Cl_skew    clk_skew    0  20f
Cl_shift   clk_shift   0  20f
Cl_dskew   dc_skew     0  20f
Cl_dshift  dc_shift    0  20f

Cw_in_full   in_full    0  {4*cwire}
Cw_in_low    in_low     0  {4*cwire}
Cw_in_low25  in_low25   0  {4*cwire}
Cw_in_skew   in_skew    0  {4*cwire}
Cw_in_shift  in_shift   0  {4*cwire}
Cw_full      clk_full   0  {4*cwire}
Cw_low       clk_low    0  {4*cwire}
Cw_low25     clk_low25  0  {4*cwire}
Cw_skew      clk_skew   0  {4*cwire}
Cw_shift     clk_shift  0  {4*cwire}
Cw_dskew     dc_skew    0  {4*cwire}
Cw_dshift    dc_shift   0  {4*cwire}

* ------------------------------------------------------------------------------
* Real ring, band 0010 at the window centre
* ------------------------------------------------------------------------------
* The ring supply starts at zero because its stopped state does not converge
* at DC at every corner, which would void the ac run. vco_en rises at 200 ps,
* after the supply ramp.
Vtune     vctrl        0  {(vdd-0.05)/2}
Vband3    band3        0  0
Vband2    band2        0  0
Vband1    band1        0  {vdd}
Vband0    band0        0  0
Venable   enable_src   0  pwl(0 0 200p 0 220p {vdd})
Renable   enable_src   vco_en  1k

xring     vctrl band3 band2 band1 band0 vco_en outp outn vdd_ring 0 tildar_vco
* outp carries the first divider's input inverter in place of the whole cell,
* whose held TSPC state would stop the DC solution of the ac run.
Nload_p   outp_load  outp  vdd  vdd  pmos_slvt  l=20n nfin=4 asej='4*7.29e-16' adej='4*7.29e-16' psej='4*1.08e-7' pdej='4*1.08e-7'
Nload_n   outp_load  outp  0    0    nmos_slvt  l=20n nfin=4 asej='4*7.29e-16' adej='4*7.29e-16' psej='4*1.08e-7' pdej='4*1.08e-7'
xringbuf  outn  ring_clk  vdd  0  tildar_outbuf
Cring     ring_clk  0  20f
Cw_outp   outp      0  {4*cwire}
Cw_outn   outn      0  {4*cwire}
Cw_ring   ring_clk  0  {4*cwire}

* Small-signal copy for the input capacitance and the coupling corner
Vac     ac_in  0  dc {vdd/2} ac 1
xac     ac_in  ac_out  vdd  0  tildar_outbuf
Cac     ac_out  0  20f

.control
set num_threads=1
set complete = 1

* ==============================================================================
* Input capacitance and coupling corner
* ==============================================================================
ac dec 20 1e6 20e9
let cin = -imag(i(vac))/(2*pi*frequency)
meas ac cin_5g find cin at=5e9
let cin_ff = 1e15*cin_5g
set cin_ff = "$&cin_ff"

let gain = mag(v(xac.bias))
meas ac gain_pass find gain at=5e9
let gain_corner = gain_pass/sqrt(2)
meas ac corner when gain=$&gain_corner rise=1
let coupling_mhz = corner/1e6
set coupling_mhz = "$&coupling_mhz"

* ==============================================================================
* Stand-in clocks and the running ring
* ==============================================================================
* One transient serves the stand-ins and the ring, which share no supply, and
* the ring is read in the same window as the stand-ins, from 20 ns. Against a
* 30 ns run at 2 ps that read the ring from 25 ns, this one moves the stand-in
* duty by 0.013% or less, the ring duty by 0.04% or less at tt and ss and 0.13%
* at ff, power by 0.07 uW or less and the rails by 0.11% of vdd or less
* (outbuf bench at tt, ss and ff against the deck of commit ab37933). The ring
* duty at ss, the corner nearest its limit, moves by 0.009%.
tran 3p 24.6n 0 3p
let n = length(time)
if time[n-1] lt 24.5n
  set complete = 0
end
let vsup = v(vdd)[n-1]
let half = 0.5*vsup

* ------------------------------------------------------------------------------
* Stand-in clocks, 5 and 2.5 GHz
* ------------------------------------------------------------------------------
* duty over 8 periods from 20 ns, swing over the same window
foreach node clk_full clk_low clk_low25 clk_skew clk_shift dc_skew dc_shift in_skew
  meas tran rise_first_$node when v($node)=$&half rise=1 td=20n
  meas tran fall_first_$node when v($node)=$&half fall=1 td=rise_first_$node
  meas tran rise_last_$node when v($node)=$&half rise=9 td=20n
  meas tran fall_last_$node when v($node)=$&half fall=1 td=rise_last_$node
  let period_$node = (rise_last_$node - rise_first_$node)/8
  let duty_$node = 100*(fall_first_$node - rise_first_$node + fall_last_$node - rise_last_$node)/(2*period_$node)
  meas tran min_$node min v($node) from=20n to=24n
  meas tran max_$node max v($node) from=20n to=24n
end

let duty_full_pct = duty_clk_full
let duty_low_pct = duty_clk_low
let duty_low_2g5_pct = duty_clk_low25
let duty_skew_pct = duty_clk_skew
let duty_skew_direct_pct = duty_dc_skew
let duty_skew_input_pct = duty_in_skew
let duty_shift_pct = duty_clk_shift
let duty_shift_direct_pct = duty_dc_shift

* distance of each rail from its supply, in % of vdd
let low_full = abs(min_clk_full)
let low_low = abs(min_clk_low)
let low_standin = (low_full gt low_low)*low_full + (low_full le low_low)*low_low
let high_full = abs(vsup - max_clk_full)
let high_low = abs(vsup - max_clk_low)
let high_standin = (high_full gt high_low)*high_full + (high_full le high_low)*high_low
let low_standin_pct = 100*low_standin/vsup
let high_standin_pct = 100*high_standin/vsup

meas tran current_full avg i(vfull_supply) from=20n to=24n
meas tran current_low avg i(vlow_supply) from=20n to=24n
* worst stand-in duty, farthest from 50%
let duty_standin_pct = duty_full_pct
foreach node duty_low_pct duty_low_2g5_pct duty_shift_pct
  let further = abs($node - 50) gt abs(duty_standin_pct - 50)
  let duty_standin_pct = further*$node + (1 - further)*duty_standin_pct
end

let power_full_uw = -1e6*current_full*vsup
let power_low_uw = -1e6*current_low*vsup
let power_uw = (power_full_uw gt power_low_uw)*power_full_uw + (power_full_uw le power_low_uw)*power_low_uw

set duty_full_pct = "$&duty_full_pct"
set duty_standin_pct = "$&duty_standin_pct"
set duty_low_pct = "$&duty_low_pct"
set duty_low_2g5_pct = "$&duty_low_2g5_pct"
set duty_skew_pct = "$&duty_skew_pct"
set duty_skew_direct_pct = "$&duty_skew_direct_pct"
set duty_skew_input_pct = "$&duty_skew_input_pct"
set duty_shift_pct = "$&duty_shift_pct"
set duty_shift_direct_pct = "$&duty_shift_direct_pct"
set low_standin_pct = "$&low_standin_pct"
set high_standin_pct = "$&high_standin_pct"
set power_full_uw = "$&power_full_uw"
set power_low_uw = "$&power_low_uw"
set power_uw = "$&power_uw"

* ------------------------------------------------------------------------------
* Real ring
* ------------------------------------------------------------------------------
* The ring starts from its stopped level, so the coupling capacitor starts
* 0.3 V off its running charge and settles before 20 ns.
meas tran ring_first when v(ring_clk)=$&half rise=1 td=20n
meas tran ring_last when v(ring_clk)=$&half rise=11 td=20n
meas tran ring_fall when v(ring_clk)=$&half fall=1 td=ring_first
meas tran ring_fall_last when v(ring_clk)=$&half fall=1 td=ring_last
let ring_period = (ring_last - ring_first)/10
let ring_ghz = 1e-9/ring_period
let duty_ring_pct = 100*(ring_fall - ring_first + ring_fall_last - ring_last)/(2*ring_period)
meas tran outn_first when v(outn)=$&half rise=1 td=20n
meas tran outn_fall when v(outn)=$&half fall=1 td=outn_first
let outn_duty_pct = 100*(outn_fall - outn_first)/ring_period
meas tran ring_min min v(ring_clk) from=20n to=24n
meas tran ring_max max v(ring_clk) from=20n to=24n
meas tran outn_min min v(outn) from=20n to=24n
meas tran outn_max max v(outn) from=20n to=24n
let outn_swing_v = outn_max - outn_min
let low_ring_pct = 100*abs(ring_min)/vsup
let high_ring_pct = 100*abs(vsup - ring_max)/vsup
let swing_low_pct = (low_ring_pct gt $low_standin_pct)*low_ring_pct + (low_ring_pct le $low_standin_pct)*$low_standin_pct
let swing_high_pct = (high_ring_pct gt $high_standin_pct)*high_ring_pct + (high_ring_pct le $high_standin_pct)*$high_standin_pct
set ring_ghz = "$&ring_ghz"
set duty_ring_pct = "$&duty_ring_pct"
set outn_duty_pct = "$&outn_duty_pct"
set outn_swing_v = "$&outn_swing_v"
set low_ring_pct = "$&low_ring_pct"
set high_ring_pct = "$&high_ring_pct"
set swing_low_pct = "$&swing_low_pct"
set swing_high_pct = "$&swing_high_pct"

* ==============================================================================
* Figures
* ==============================================================================
if $complete eq 1
  echo "duty_standin_pct = $duty_standin_pct"
  echo "duty_full_pct = $duty_full_pct"
  echo "duty_low_pct = $duty_low_pct"
  echo "duty_low_2g5_pct = $duty_low_2g5_pct"
  echo "duty_skew_input_pct = $duty_skew_input_pct"
  echo "duty_skew_pct = $duty_skew_pct"
  echo "duty_skew_direct_pct = $duty_skew_direct_pct"
  echo "duty_shift_pct = $duty_shift_pct"
  echo "duty_shift_direct_pct = $duty_shift_direct_pct"
  echo "low_standin_pct = $low_standin_pct"
  echo "high_standin_pct = $high_standin_pct"
  echo "power_full_uw = $power_full_uw"
  echo "power_low_uw = $power_low_uw"
  echo "power_uw = $power_uw"
  echo "cin_ff = $cin_ff"
  echo "coupling_mhz = $coupling_mhz"
  echo "ring_ghz = $ring_ghz"
  echo "duty_ring_pct = $duty_ring_pct"
  echo "outn_duty_pct = $outn_duty_pct"
  echo "outn_swing_v = $outn_swing_v"
  echo "low_ring_pct = $low_ring_pct"
  echo "high_ring_pct = $high_ring_pct"
  echo "swing_low_pct = $swing_low_pct"
  echo "swing_high_pct = $swing_high_pct"
else
  echo "outbuf bench: a transient stopped short of its stop time"
end

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc
.end
