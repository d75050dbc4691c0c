Tildar ring tuning path: frequency response to a 5 mV vctrl step at the 5 GHz band
* =============================================================================
* tuning.sp: pole of the ring's tuning path from a vctrl step
* =============================================================================

* abstol 100 pA, for the reason given in benches/ring.sp: the tuning pole
* moved from 1690.6 to 1701.6 MHz at tt, toward 1706.0 MHz at reltol 1e-4,
* and stayed at 998.2 MHz at ss (runs by hand of the CI run at commit 2b063a0)
.options method=trap abstol=1e-10
.csparam capscale = {cap_scale}

* =============================================================================
* Supplies and controls
* =============================================================================
vgnd     vss       0     0
vsup     vdd       vss   {vdd}
vsup_vco vdd_vco   vss   {vdd}
vb3      band3     vss   0
vb2      band2     vss   0
vb1      band1     vss   0
vb0      band0     vss   0

* vctrl is driven through the filter's R, its impedance above the loop zero.
* C2 is left out, so that the vctrl edge stays near the source's 15 ps.
vtune    tune_src  vss   pwl(0 0.3 1n 0.3)
rtune    tune_src  vctrl {5k*res_scale}

ven      en_src    vss   pwl(0 0 0.4n 0 0.42n {vdd})
ren      en_src    vco_en 1k

* Latched start as in the ring bench, because the operating point of the
* ring with its loads fails to converge at some corners
.ic v(xdut.p1)=0.01 v(xdut.p2)={vdd} v(xdut.p3)=0 v(xdut.p4)={vdd}
.ic v(xdut.n1)=0    v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd}

* =============================================================================
* Ring and its loads
* =============================================================================
xdut vctrl band3 band2 band1 band0 vco_en outp outn vdd_vco vss tildar_vco

xdiv outp vss q0 q1 vdd vss tildar_div4
Nq0_p q0_load q0 vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nq0_n q0_load q0 vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nq1_p q1_load q1 vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nq1_n q1_load q1 vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'

xbuf outn clk_out vdd vss tildar_outbuf
cclk clk_out vss 20f

* top-level wire load on the nets between blocks
cw_vctrl   vctrl   vss {4*cwire}
cw_outp    outp    vss {4*cwire}
cw_outn    outn    vss {4*cwire}
cw_q0      q0      vss {4*cwire}
cw_q1      q1      vss {4*cwire}
cw_clk_out clk_out vss {4*cwire}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* =============================================================================
* Window, presets and timing
* =============================================================================
let vlevel  = @vsup[dc]
let vmid    = vlevel/2
let vlo     = 0.2
let vhi     = vlevel - 0.25
let vpreset = 0.44*vlevel
let target  = 5e9
let ten     = 0.42n
let tstep   = ten + 1.5n
let tedge   = tstep + 15p
let vdelta  = 5m
let tstop   = 12p*ceil((tstep + 10n)/12p)
let failed  = 0
let runs    = 0
let tend    = 0
let tfirst  = -1
let tthird  = -1
let ftrial  = 0
let fsecond = 0
let vsecond = 0
let vlock   = -1
let vstep   = 0
let bit0    = 0
let bit1    = 0
let bit2    = 0
let bit3    = 0
let level0  = 0
let level1  = 0
let level2  = 0
let level3  = 0
let points_step      = 0
let points_reference = 0
save outp vctrl

* =============================================================================
* Band nearest 5 GHz at the middle preset
* =============================================================================
* The walk starts from the band that the loop locks in at the corner (band 2
* at tt, 1 at ss, 5 at ff) and steps towards 5 GHz while the next band is
* nearer, so a crossing that moves the bands still finds its own. Band 0 is
* the fastest. Two periods are timed from 1.5 ns after enable, where the head
* is within 0.3% of its final frequency.
let band = 2
if capscale > 1.1
  let band = 1
end
if capscale < 0.9
  let band = 5
end
let trial     = band
let direction = 0
let fband     = 0
let walking   = 1
alter @vtune[pwl] = [ 0 $&vpreset 1n $&vpreset ]

while walking = 1
  let bit0 = trial - 2*floor(trial/2)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit3 = floor(trial/8)
  let level0 = bit0*vlevel
  let level1 = bit1*vlevel
  let level2 = bit2*vlevel
  let level3 = bit3*vlevel
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3

  tran 2p 2.64n 0 1.94p uic
  let runs = runs + 1
  let tend = time[length(time) - 1]
  let tfirst = -1
  let tthird = -1
  let ftrial = 0
  if tend < 0.999*2.64n
    echo "ERROR: search run in band $&trial stopped at $&tend"
    let failed = failed + 1
  else
    meas tran tfirst when v(outp)=$&vmid rise=1 td=$&tstep > /dev/null
    meas tran tthird when v(outp)=$&vmid rise=3 td=$&tstep > /dev/null
  end
  if tfirst > 0 and tthird > tfirst
    let ftrial = 2/(tthird - tfirst)
  end
  echo "search: band $&trial at $&vpreset V, $&ftrial Hz"
  destroy all

  if direction = 0
    let band = trial
    let fband = ftrial
    let direction = -1
    if ftrial > target
      let direction = 1
    end
  else
    if abs(ftrial - target) < abs(fband - target)
      let band = trial
      let fband = ftrial
    else
      let walking = 0
    end
  end
  let trial = band + direction
  if trial < 0 or trial > 15 or runs >= 16
    let walking = 0
  end
end

* =============================================================================
* Level for 5 GHz in that band
* =============================================================================
* One run 40 mV from the preset towards 5 GHz, then a straight line through
* the two points
let bit0 = band - 2*floor(band/2)
let bit1 = floor(band/2) - 2*floor(band/4)
let bit2 = floor(band/4) - 2*floor(band/8)
let bit3 = floor(band/8)
let level0 = bit0*vlevel
let level1 = bit1*vlevel
let level2 = bit2*vlevel
let level3 = bit3*vlevel
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
alter vb3 dc = $&level3

let vsecond = vpreset - 0.04
if fband < target
  let vsecond = vpreset + 0.04
end
alter @vtune[pwl] = [ 0 $&vsecond 1n $&vsecond ]
tran 2p 2.64n 0 1.94p uic
let runs = runs + 1
let tend = time[length(time) - 1]
let tfirst = -1
let tthird = -1
let fsecond = 0
if tend < 0.999*2.64n
  echo "ERROR: level run stopped at $&tend"
  let failed = failed + 1
else
  meas tran tfirst when v(outp)=$&vmid rise=1 td=$&tstep > /dev/null
  meas tran tthird when v(outp)=$&vmid rise=3 td=$&tstep > /dev/null
end
if tfirst > 0 and tthird > tfirst
  let fsecond = 2/(tthird - tfirst)
end
destroy all

let vlock = -1
if fband > 0 and fsecond > 0 and abs(fsecond - fband) > 1e6
  let vlock = vpreset + (target - fband)*(vsecond - vpreset)/(fsecond - fband)
  if vlock < vlo
    let vlock = vlo
  end
  if vlock > vhi
    let vlock = vhi
  end
else
  echo "ERROR: no level found for 5 GHz in band $&band"
  let failed = failed + 1
end
let fband_ghz = fband/1e9
let fsecond_ghz = fsecond/1e9
echo "tuning_band = $&band"
echo "tuning_preset_v = $&vpreset"
echo "tuning_preset_ghz = $&fband_ghz"
echo "tuning_vctrl_v = $&vlock"
echo "tuning_short_runs = $&runs"

* =============================================================================
* Step and reference runs
* =============================================================================
* Both runs carry the same breakpoints and are equal up to the step, so the
* difference of their edges leaves the step response alone, without the
* head's settling from enable or its slow drift
if failed = 0
  let vstep = vlock + vdelta
  alter @vtune[pwl] = [ 0 $&vlock $&tstep $&vlock $&tedge $&vstep ]
  tran 2p $&tstop 0 1.94p uic
  let tend = time[length(time) - 1]
  let points_step = length(time)
  if tend < 0.999*tstop
    echo "ERROR: step run stopped at $&tend of $&tstop"
    let failed = failed + 1
  else
    wrdata tuning_step.txt v(outp) v(vctrl)
  end
  destroy all

  alter @vtune[pwl] = [ 0 $&vlock $&tstep $&vlock $&tedge $&vlock ]
  tran 2p $&tstop 0 1.94p uic
  let tend = time[length(time) - 1]
  let points_reference = length(time)
  if tend < 0.999*tstop
    echo "ERROR: reference run stopped at $&tend of $&tstop"
    let failed = failed + 1
  else
    wrdata tuning_reference.txt v(outp) v(vctrl)
  end
  destroy all
  echo "tuning_points_step = $&points_step"
  echo "tuning_points_reference = $&points_reference"
end

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc
.end
