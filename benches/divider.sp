Tildar divider bench: both tildar_div4 instances at the ends of their ranges
* =============================================================================
* divider.sp: divide ratio, output periods, Gray sequence, delay and power
* =============================================================================

.param fa=1.5e9 fb=0.3e9
.options method=trap

* ------------------------------------------------------------------------------
* Kit inverter, 2 fins
* ------------------------------------------------------------------------------
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nn y a vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
.ends

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The supplies ramp up from zero because a held TSPC state has no unique
* operating point and the DC solution fails with the clocks driven.
Vdd      vdd        0  pwl(0 0 0.5n {vdd})
Vss      vss        0  0
Vfirst   vdd_first  0  pwl(0 0 0.5n {vdd})

* ------------------------------------------------------------------------------
* Clocks, 20 ps edges through two kit inverters
* ------------------------------------------------------------------------------
Vclka  source_a  0  pulse({vdd} 0 {0.5/fa} 20p 20p {0.5/fa-20p} {1/fa})
xina1  source_a  buffer_a  vdd vss bench_inv
xina2  buffer_a  clka      vdd vss bench_inv

Vclkb  source_b  0  pulse({vdd} 0 {0.5/fb} 20p 20p {0.5/fb-20p} {1/fb})
xinb1  source_b  buffer_b  vdd vss bench_inv
xinb2  buffer_b  clkb      vdd vss bench_inv

* top-level wire load on the nets between blocks
Cw_clka  clka  0  {4*cwire}
Cw_fb    fb    0  {4*cwire}
Cw_q1a   q1a   0  {4*cwire}
Cw_clkb  clkb  0  {4*cwire}
Cw_q0b   q0b   0  {4*cwire}
Cw_q1b   q1b   0  {4*cwire}
Cw_q0c   q0c   0  {4*cwire}
Cw_q1c   q1c   0  {4*cwire}

* ------------------------------------------------------------------------------
* First instance, ring to fb
* ------------------------------------------------------------------------------
xfirst   clka  vss  fb  q1a  vdd_first  vss  tildar_div4
xpfd     fb    pfd_in        vdd vss bench_inv
xq1a     q1a   q1a_load      vdd vss bench_inv

* fb also drives a real second instance, as in the core
xchain   fb    vdd  q0c  q1c  vdd vss  tildar_div4
xq0c     q0c   q0c_load      vdd vss bench_inv
xq1c     q1c   q1c_load      vdd vss bench_inv

* ------------------------------------------------------------------------------
* Second instance, fb to fb16, on its own clock
* ------------------------------------------------------------------------------
xsecond  clkb  vdd  q0b  q1b  vdd vss  tildar_div4
xq0b     q0b   q0b_load      vdd vss bench_inv
xq1b     q1b   q1b_load      vdd vss bench_inv

.control
set num_threads=1
set complete = 1

* ==============================================================================
* Low ends: first at 1.5 GHz, second at 0.3 GHz
* ==============================================================================
* Against 2 ps, a 5 ps step moves the 10th fb rise and the 2nd q0b rise (near
* 25 ns) by 1 ps or less at tt, ss and ff, and no count (runs by hand). The
* step is held at 5 ps because 8 and 10 ps stop on a too-small time step at
* the clock buffers at ff.
tran 5p 45n 0 5p
let n = length(time)
if time[n-1] lt 44.9n
  set complete = 0
end
let half = 0.5*v(vdd)[n-1]
let t = time[1,n-1]

* Counts are rounded, because the mean of a long 0 or 1 vector times its
* length can come out just under a whole number.

* first: 64 input cycles from 2 ns
let ta = 2n + 0.25/1.5e9
let win = (t gt ta) and (t lt ta + 64/1.5e9)
foreach node clka fb
  let high = v($node) gt half
  let rises = (high[1,n-1] gt high[0,n-2]) and win
  let lo_$node = floor(mean(rises)*length(rises) + 0.5)
end
let ratio_first_lo = lo_clka / max(lo_fb, 1)
set ratio_first_lo = "$&ratio_first_lo"

* every first_lo output period must hold exactly 4 input rises, which a count
* over the window alone misses (a 3 and 5 alternation passes it)
let high_in = v(clka) gt half
let rises_in = high_in[1,n-1] gt high_in[0,n-2]
let errors_first_lo = 0
let k = 1
while k lt 16
  let next = k + 1
  let edge_from = 0
  let edge_to = 0
  meas tran edge_from when v(fb)=$&half rise=$&k td=$&ta
  meas tran edge_to when v(fb)=$&half rise=$&next td=$&ta
  let inside = rises_in and (t gt edge_from) and (t le edge_to)
  let count = floor(mean(inside)*length(inside) + 0.5)
  let errors_first_lo = errors_first_lo + (count ne 4) + (edge_to le edge_from)
  let k = k + 1
end
set errors_first_lo = "$&errors_first_lo"

* second: 12 input cycles from 4.2 ns, ending with the first's window
let ta = 1/0.3e9 + 0.25/0.3e9
let win = (t gt ta) and (t lt ta + 12/0.3e9)
foreach node clkb q0b q1b
  let high = v($node) gt half
  let rises = (high[1,n-1] gt high[0,n-2]) and win
  let lo_$node = floor(mean(rises)*length(rises) + 0.5)
end
let ratio_second_lo = lo_clkb / max(lo_q0b, 1)
set ratio_second_lo = "$&ratio_second_lo"

* every second_lo output period must hold exactly 4 input rises, which a count
* over the window alone misses (a 3 and 5 alternation passes it)
let high_in = v(clkb) gt half
let rises_in = high_in[1,n-1] gt high_in[0,n-2]
let errors_second_lo = 0
let k = 1
while k lt 3
  let next = k + 1
  let edge_from = 0
  let edge_to = 0
  meas tran edge_from when v(q0b)=$&half rise=$&k td=$&ta
  meas tran edge_to when v(q0b)=$&half rise=$&next td=$&ta
  let inside = rises_in and (t gt edge_from) and (t le edge_to)
  let count = floor(mean(inside)*length(inside) + 0.5)
  let errors_second_lo = errors_second_lo + (count ne 4) + (edge_to le edge_from)
  let k = k + 1
end
set errors_second_lo = "$&errors_second_lo"

* Gray index of q1 q0 (00 01 11 10 is 0 1 2 3) may only step by +1 mod 4
let high0 = v(q0b) gt half
let high1 = v(q1b) gt half
let gray = high0 + high1 + 2*(high1 and not high0)
let step = gray[1,n-1] - gray[0,n-2]
let bad = (step ne 0) and (step ne 1) and (step ne -3) and win
let gray_bad_lo = floor(mean(bad)*length(bad) + 0.5) + abs(lo_q1b - lo_q0b) + (lo_q0b eq 0)
set gray_bad_lo = "$&gray_bad_lo"

* ==============================================================================
* High ends: first at 9 GHz, second at 2.5 GHz
* ==============================================================================
alterparam fa=9e9
alterparam fb=2.5e9
reset
* Against 1 ps, a 2 ps step (55 points a cycle at 9 GHz) moves the 12th fb
* rise and the 2nd q0b rise by 0.25 ps or less at tt, ss and ff, and no count
* (runs by hand).
tran 2p 7.5n 0 2p
let n = length(time)
if time[n-1] lt 7.4n
  set complete = 0
end
let half = 0.5*v(vdd)[n-1]
let t = time[1,n-1]

* first: 48 input cycles from 2 ns
let ta = 2n + 0.25/9e9
let win = (t gt ta) and (t lt ta + 48/9e9)
foreach node clka fb
  let high = v($node) gt half
  let rises = (high[1,n-1] gt high[0,n-2]) and win
  let hi_$node = floor(mean(rises)*length(rises) + 0.5)
end
let ratio_first_hi = hi_clka / max(hi_fb, 1)
set ratio_first_hi = "$&ratio_first_hi"

* every first_hi output period must hold exactly 4 input rises, which a count
* over the window alone misses (a 3 and 5 alternation passes it)
let high_in = v(clka) gt half
let rises_in = high_in[1,n-1] gt high_in[0,n-2]
let errors_first_hi = 0
let k = 1
while k lt 12
  let next = k + 1
  let edge_from = 0
  let edge_to = 0
  meas tran edge_from when v(fb)=$&half rise=$&k td=$&ta
  meas tran edge_to when v(fb)=$&half rise=$&next td=$&ta
  let inside = rises_in and (t gt edge_from) and (t le edge_to)
  let count = floor(mean(inside)*length(inside) + 0.5)
  let errors_first_hi = errors_first_hi + (count ne 4) + (edge_to le edge_from)
  let k = k + 1
end
set errors_first_hi = "$&errors_first_hi"

* second: 12 input cycles from 2 ns
let ta = 2n + 0.25/2.5e9
let win = (t gt ta) and (t lt ta + 12/2.5e9)
foreach node clkb q0b q1b
  let high = v($node) gt half
  let rises = (high[1,n-1] gt high[0,n-2]) and win
  let hi_$node = floor(mean(rises)*length(rises) + 0.5)
end
let ratio_second_hi = hi_clkb / max(hi_q0b, 1)
set ratio_second_hi = "$&ratio_second_hi"

* every second_hi output period must hold exactly 4 input rises, which a count
* over the window alone misses (a 3 and 5 alternation passes it)
let high_in = v(clkb) gt half
let rises_in = high_in[1,n-1] gt high_in[0,n-2]
let errors_second_hi = 0
let k = 1
while k lt 3
  let next = k + 1
  let edge_from = 0
  let edge_to = 0
  meas tran edge_from when v(q0b)=$&half rise=$&k td=$&ta
  meas tran edge_to when v(q0b)=$&half rise=$&next td=$&ta
  let inside = rises_in and (t gt edge_from) and (t le edge_to)
  let count = floor(mean(inside)*length(inside) + 0.5)
  let errors_second_hi = errors_second_hi + (count ne 4) + (edge_to le edge_from)
  let k = k + 1
end
set errors_second_hi = "$&errors_second_hi"

let high0 = v(q0b) gt half
let high1 = v(q1b) gt half
let gray = high0 + high1 + 2*(high1 and not high0)
let step = gray[1,n-1] - gray[0,n-2]
let bad = (step ne 0) and (step ne 1) and (step ne -3) and win
let gray_bad_hi = floor(mean(bad)*length(bad) + 0.5) + abs(hi_q1b - hi_q0b) + (hi_q0b eq 0)
set gray_bad_hi = "$&gray_bad_hi"

* ==============================================================================
* First instance at 5 GHz: delay and power
* ==============================================================================
alterparam fa=5e9
reset
* Against 0.5 ps, a 2 ps step reads 0.13 to 0.23 ps more delay and 0.1 to
* 0.4% more power at tt, ss and ff (runs by hand).
tran 2p 4.5n 0 2p
let n = length(time)
if time[n-1] lt 4.49n
  set complete = 0
end
let half = 0.5*v(vdd)[n-1]

* The PFD uses the rising fb edge, so delay_ps runs from the rising clk edge
* that sets it. The falling edge is printed for reference.
meas tran mid_q0_rise when v(fb)=$&half rise=1 td=3n
meas tran mid_q0_fall when v(fb)=$&half fall=1 td=3n
let from_rise = mid_q0_rise - 150p
let from_fall = mid_q0_fall - 150p
meas tran mid_trigger_rise when v(clka)=$&half rise=1 td=$&from_rise
meas tran mid_trigger_fall when v(clka)=$&half rise=1 td=$&from_fall
let delay_ps = 1e12*(mid_q0_rise - mid_trigger_rise)
let delay_fall_ps = 1e12*(mid_q0_fall - mid_trigger_fall)

* three fb periods
meas tran mid_current avg i(vfirst) from=2n to=4.4n
let power_uw = -1e6*mid_current*v(vdd)[n-1]

* ==============================================================================
* Figures
* ==============================================================================
if $complete eq 1
  let gray_ok = ($gray_bad_lo eq 0) and ($gray_bad_hi eq 0)
  let periods_ok = ($errors_first_lo eq 0) and ($errors_second_lo eq 0) and ($errors_first_hi eq 0) and ($errors_second_hi eq 0)
  echo "ratio_first_lo = $ratio_first_lo"
  echo "ratio_first_hi = $ratio_first_hi"
  echo "ratio_second_lo = $ratio_second_lo"
  echo "ratio_second_hi = $ratio_second_hi"
  echo "gray_ok = $&gray_ok"
  echo "period_errors_first_lo = $errors_first_lo"
  echo "period_errors_second_lo = $errors_second_lo"
  echo "period_errors_first_hi = $errors_first_hi"
  echo "period_errors_second_hi = $errors_second_hi"
  echo "periods_ok = $&periods_ok"
  echo "delay_ps = $&delay_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "power_uw = $&power_uw"
else
  echo "divider bench: a transient stopped short of its stop time"
end

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc
.end
