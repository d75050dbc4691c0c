* Tildar ring oscillator: 16 bands at both ends of the tuning window, start-up
* =============================================================================
* ring.sp: ring frequency per band, start time, duty and power
* =============================================================================

* abstol 100 pA: at the default 1 pA the model fit's fixed-step ring run took
* 6.9 Newton iterations a time point, at 100 pA 3.2, and this deck 144 against
* 250 s of CPU with the ring's frequencies moved by 25 ppm at most (tt, runs
* by hand of the CI run at commit 2b063a0); the currents that the ring and its
* loads carry are microamperes
.options method=trap abstol=1e-10

* =============================================================================
* Supplies and controls
* =============================================================================
vgnd     vss       0     0
vsup     vdd       vss   {vdd}
vsup_vco vdd_vco   vss   {vdd}
vtune    vctrl     vss   {vdd-0.25}
vb3      band3     vss   0
vb2      band2     vss   0
vb1      band1     vss   0
vb0      band0     vss   0

* vco_en is held low for 0.4 ns before it rises, so every run begins from
* the differential state that vco_en low forces.
ven      en_src    vss   pwl(0 0 0.4n 0 0.42n {vdd})
ren      en_src    vco_en 1k

* Every run starts with uic from the latched state, both sides of every stage
* equal and p1 offset by 10 mV. The operating point of the ring with its loads
* fails to converge on this kit at some corners, even from a good guess.
.ic v(xdut.p1)=0.01 v(xdut.p2)={vdd} v(xdut.p3)=0 v(xdut.p4)={vdd}
.ic v(xdut.n1)=0    v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd}

* The corner's passive scales, read back and printed with the figures
rscale scale 0 {res_scale}
cscale scale 0 {cap_scale}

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
let res_scale = @rscale[resistance]
let cap_scale = @cscale[capacitance]
echo "res_scale = $&res_scale"
echo "cap_scale = $&cap_scale"

* =============================================================================
* Window and levels
* =============================================================================
let vlevel  = @vsup[dc]
let vmid    = vlevel/2
let vlo     = 0.2
let vhi     = @vtune[dc]
let ten     = 0.42n
let period  = 0.3n
let rows    = 0
let failed  = 0
let flo     = 0
let fhi     = 0
let fghz    = 0
let span    = 0
let kvco    = 0
let tstop   = 0
let tguess  = 0
let tstep   = 0
let tend    = 0
let tmax    = 0
let run     = 0
let start_en    = -1
let start_latch = -1
let vtuning = vlo
let level0  = 0
let level1  = 0
let level2  = 0
let level3  = 0
save outp
echo "band,vctrl,f_ghz" > ring.csv

* =============================================================================
* Bands, slow end of each band first
* =============================================================================
* The second period after 1.5 ns from the enable edge is timed, once the
* regulated head has settled (within 0.3% of its final frequency, runs by hand
* at tt and ss, bands 0, 2 and 15). It is the middle one of the three periods
* that the deck of commit ab37933 timed, so the drift that is left reads the
* same. Against those three, every band end reads within 0.2%, the band
* overlap 0.07 points higher at ss and ff and the gains within 0.004 /V (ring
* bench at tt, ss and ff). A row is written only from the measurements of its
* own run, because a failed meas would keep the value of an earlier run, so a
* missing row fails the post-processor.
let band = 0
while band < 16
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

  let side = 0
  while side < 2
    if side = 0
      let vtuning = vlo
    else
      let vtuning = vhi
    end
    alter vtune dc = $&vtuning
    let run = 2*band + side

*   The stop time follows the last period seen, with room for the next band
*   to run 35% slower. The step is a whole picosecond near 1/70 of the
*   period, 1 to 4 ps, and the stop time is rounded to 12 ps, on the grid of
*   every step, because a stop time off the step grid has aborted runs on
*   this kit. Against 1 ps, a 2 ps step reads 0.04% low at 5.4 GHz and a
*   4 ps step 0.04% low at 2.8 GHz (bands 2 and 9 at tt, runs by hand).
*   The largest step is held 3% under the print step. Equal to it, some runs
*   reached the stop time short by 1e-24 s and aborted on the last step.
    if side = 0
      let tguess = 1.35*period
    else
      let tguess = 0.85*period
    end
    let tstop = 12p*ceil((ten + 1.5n + 3.5*tguess)/12p)
    let tstep = 1p*floor(tguess/70p)
    if tstep < 1p
      let tstep = 1p
    end
    if tstep > 4p
      let tstep = 4p
    end
    let tmax = 0.97*tstep
    tran $&tstep $&tstop 0 $&tmax uic

    let tend = time[length(time) - 1]
    let tfirst = -1
    let tlast = -1
    if tend < 0.999*tstop
      echo "ERROR: run $&run stopped at $&tend of $&tstop"
    else
      meas tran tfirst when v(outp)=$&vmid rise=2 td=1.92n > /dev/null
      meas tran tlast  when v(outp)=$&vmid rise=3 td=1.92n > /dev/null
    end
    if tfirst > 0 and tlast > tfirst
      let span = tlast - tfirst
      let fghz = 1/span/1e9
      if side = 0
        let period = span
        let flo = fghz
      else
        let fhi = fghz
      end
      echo "$&band,$&vtuning,$&fghz" >> ring.csv
      let rows = rows + 1
    else
      echo "ERROR: band $&band at $&vtuning V gave no whole period"
      let failed = failed + 1
    end
    destroy all
    let side = side + 1
  end
  let band = band + 1
end

echo "ring.csv holds $&rows runs, $&failed failed"

* =============================================================================
* Start-up, slowest band at the bottom of the window
* =============================================================================
* Start is the second rising edge of outp at vdd/2, timed from the enable
* edge, and from t = 0 for the latched start with vco_en high throughout.
* p1 - n1 just before the enable edge shows the state that vco_en low forces.
* Both runs stop at 6 ns, which still times a start past the 5 ns limit. A
* 4 ps step reads every start within 0.8 ps of the 2 ps step of commit
* ab37933 (ring bench at tt, ss and ff).
alter vb0 dc = $&vlevel
alter vb1 dc = $&vlevel
alter vb2 dc = $&vlevel
alter vb3 dc = $&vlevel
alter vtune dc = $&vlo

save outp xdut.p1 xdut.n1
tran 4p 6n 0 3.88p uic
let tend = time[length(time) - 1]
let tstart_en = -1
let forced_p1 = -1
let forced_n1 = -1
if tend < 0.999*6n
  echo "ERROR: enable start run stopped at $&tend of 6n"
else
  meas tran tstart_en when v(outp)=$&vmid rise=2 td=$&ten > /dev/null
  meas tran forced_p1 find v(xdut.p1) at=0.4n > /dev/null
  meas tran forced_n1 find v(xdut.n1) at=0.4n > /dev/null
end
let start_en = tstart_en
if forced_p1 >= 0 and forced_n1 >= 0
  let forced_mv = (forced_p1 - forced_n1)*1e3
  echo "forced_p1_n1_mv = $&forced_mv"
end
destroy all
save outp

alter @ven[pwl] = [ 0 $&vlevel 6n $&vlevel ]
tran 4p 6n 0 3.88p uic
let tend = time[length(time) - 1]
let tstart_latch = -1
if tend < 0.999*6n
  echo "ERROR: latched start run stopped at $&tend of 6n"
else
  meas tran tstart_latch when v(outp)=$&vmid rise=2 > /dev/null
end
let start_latch = tstart_latch
destroy all
alter @ven[pwl] = [ 0 0 0.4n 0 $&ten $&vlevel ]

if start_en > 0 and start_latch > 0
  let start_en_ns = (start_en - ten)*1e9
  let start_latch_ns = start_latch*1e9
  let start_ns = start_en_ns
  if start_latch_ns > start_ns
    let start_ns = start_latch_ns
  end
  echo "start_en_ns = $&start_en_ns"
  echo "start_latch_ns = $&start_latch_ns"
  echo "start_ns = $&start_ns"
else
  echo "ERROR: a start run gave no second edge within 6 ns"
end

* =============================================================================
* Duty and ring power, band 2 at the window centre
* =============================================================================
* Four whole cycles are averaged. The k-th fall is counted from the first
* rise, so each fall belongs to the rise with the same number. Against a 1 ps
* step, a 2 ps step reads the duty within 0.03% and the power within 0.6 uW
* (ring bench at tt, ss and ff against the deck of commit ab37933).
alter vb0 dc = 0
alter vb1 dc = $&vlevel
alter vb2 dc = 0
alter vb3 dc = 0
let vtuning = (vlevel - 0.05)/2
alter vtune dc = $&vtuning
save outp outn vsup_vco#branch
tran 2p 3.5n 0 1.94p uic

let tend = time[length(time) - 1]
let measured = 0
if tend < 0.999*3.5n
  echo "ERROR: duty run stopped at $&tend of 3.5n"
else
  let measured = 1
  let duty_high_p = 0
  let duty_high_n = 0
  let dp_r1 = -1
  let dp_r5 = -1
  let dn_r1 = -1
  let dn_r5 = -1
  let isup = 1
  meas tran dp_r1 when v(outp)=$&vmid rise=1 td=1.5n > /dev/null
  meas tran dp_r5 when v(outp)=$&vmid rise=5 td=1.5n > /dev/null
  meas tran dn_r1 when v(outn)=$&vmid rise=1 td=1.5n > /dev/null
  meas tran dn_r5 when v(outn)=$&vmid rise=5 td=1.5n > /dev/null
  if dp_r1 > 0 and dp_r5 > dp_r1 and dn_r1 > 0 and dn_r5 > dn_r1
    meas tran isup avg vsup_vco#branch from=dp_r1 to=dp_r5 > /dev/null
  else
    let measured = 0
  end
  let cycle = 1
  while cycle < 5
    let dp_rise = -1
    let dp_fall = -1
    let dn_rise = -1
    let dn_fall = -1
    meas tran dp_rise when v(outp)=$&vmid rise=$&cycle td=1.5n > /dev/null
    meas tran dp_fall when v(outp)=$&vmid fall=$&cycle td=dp_r1 > /dev/null
    meas tran dn_rise when v(outn)=$&vmid rise=$&cycle td=1.5n > /dev/null
    meas tran dn_fall when v(outn)=$&vmid fall=$&cycle td=dn_r1 > /dev/null
    if dp_rise > 0 and dp_fall > dp_rise and dn_rise > 0 and dn_fall > dn_rise
      let duty_high_p = duty_high_p + dp_fall - dp_rise
      let duty_high_n = duty_high_n + dn_fall - dn_rise
    else
      let measured = 0
    end
    let cycle = cycle + 1
  end
  if measured = 1 and isup < 0
    let duty_outp_pct = 100*duty_high_p/(dp_r5 - dp_r1)
    let duty_outn_pct = 100*duty_high_n/(dn_r5 - dn_r1)
    let duty_freq_ghz = 4/(dp_r5 - dp_r1)/1e9
    let power_mw = -isup*vlevel*1e3
    echo "duty_freq_ghz = $&duty_freq_ghz"
    echo "duty_outp_pct = $&duty_outp_pct"
    echo "duty_outn_pct = $&duty_outn_pct"
    echo "power_mw = $&power_mw"
  else
    echo "ERROR: duty run gave no four whole cycles"
  end
end

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc
.end
