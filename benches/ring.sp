* Tildar ring oscillator: 16 bands at both ends of the tuning window
* =============================================================================
* ring.sp: ring frequency per band at the window ends
* =============================================================================

.options method=trap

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

* The enable edge starts every run from the stopped state that vco_en low defines.
ven      en_src    vss   pwl(0 0 50p 0 70p {vdd})
ren      en_src    vco_en 1k

* The operating point of the ring with its loads fails to converge on this
* kit at some corners, even from a good guess, so every run starts with uic
* from the stopped state that vco_en low holds.
.ic v(xdut.p1)={vdd} v(xdut.p2)=0 v(xdut.p3)={vdd} v(xdut.p4)=0
.ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd}
.ic v(xdut.vco_enb)={vdd}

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

* =============================================================================
* Window and levels
* =============================================================================
let vlevel = @vsup[dc]
let vmid   = vlevel/2
let vlo    = 0.2
let vhi    = @vtune[dc]
let period = 0.3n
let rows   = 0
let flo    = 0
let fhi    = 0
let fghz   = 0
let span   = 0
let kvco   = 0
let tstop  = 0
let tguess = 0
let tstep  = 0
let tend   = 0
let tmax   = 0
let run    = 0
let vtuning = vlo
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
save outp
echo "band,vctrl,f_ghz" > ring.csv

* =============================================================================
* Bands, slow end of each band first
* =============================================================================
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
*   to run 35% slower. The step is 1 ps, or 2 ps below 7 GHz, and the stop
*   time is rounded to 10 ps, because longer steps and a stop time off the
*   step grid have aborted runs on this kit. The largest step is held 3%
*   under the print step. Equal to it, some runs reached the stop time short
*   by 1e-24 s and aborted on the last step.
    if side = 0
      let tguess = 1.35*period
    else
      let tguess = 0.85*period
    end
    let tstop = 10p*ceil((1n + 11.5*tguess)/10p)
    let tstep = 1p
    if tguess > 140p
      let tstep = 2p
    end
    let tmax = 0.97*tstep
    tran $&tstep $&tstop 0 $&tmax uic

    let tend = time[length(time) - 1]
    if tend < 0.999*tstop
      echo "ERROR: run $&run stopped at $&tend of $&tstop"
    else
      meas tran tfirst_$&run when v(outp)=$&vmid rise=1 td=1n > /dev/null
      meas tran tlast_$&run  when v(outp)=$&vmid rise=11 td=1n > /dev/null
      let span = tlast_$&run - tfirst_$&run
      let fghz = 10/span/1e9
      if side = 0
        let period = span/10
        let flo = fghz
      else
        let fhi = fghz
      end
      echo "$&band,$&vtuning,$&fghz" >> ring.csv
      let rows = rows + 1
    end
    destroy all
    let side = side + 1
  end

* Kvco/f at band centre from the two ends
  let kvco = (fhi - flo)/(vhi - vlo)/((fhi + flo)/2)
  if band < 10
    echo "flo_b0$&band = $&flo"
    echo "fhi_b0$&band = $&fhi"
    echo "kvco_b0$&band = $&kvco"
  else
    echo "flo_b$&band = $&flo"
    echo "fhi_b$&band = $&fhi"
    echo "kvco_b$&band = $&kvco"
  end
  let band = band + 1
end

echo "ring.csv holds $&rows runs"

* =============================================================================
* Duty of outp and outn, band 2 at the window centre
* =============================================================================
* Four whole cycles after the start-up are averaged. The k-th fall is counted
* from the first rise, so each fall belongs to the rise with the same number.
alter vb0 dc = 0
alter vb1 dc = $&vlevel
alter vb2 dc = 0
alter vb3 dc = 0
let vtuning = (vlevel - 0.05)/2
alter vtune dc = $&vtuning
save outp outn
tran 1p 5n 0 0.97p uic

let tend = time[length(time) - 1]
if tend < 0.999*5n
  echo "ERROR: duty run stopped at $&tend of 5n"
else
  let duty_high_p = 0
  let duty_high_n = 0
  meas tran dp_r1 when v(outp)=$&vmid rise=1 td=1n > /dev/null
  meas tran dp_r5 when v(outp)=$&vmid rise=5 td=1n > /dev/null
  meas tran dn_r1 when v(outn)=$&vmid rise=1 td=1n > /dev/null
  meas tran dn_r5 when v(outn)=$&vmid rise=5 td=1n > /dev/null
  let cycle = 1
  while cycle < 5
    meas tran dp_rise_$&cycle when v(outp)=$&vmid rise=$&cycle td=1n > /dev/null
    meas tran dp_fall_$&cycle when v(outp)=$&vmid fall=$&cycle td=dp_r1 > /dev/null
    meas tran dn_rise_$&cycle when v(outn)=$&vmid rise=$&cycle td=1n > /dev/null
    meas tran dn_fall_$&cycle when v(outn)=$&vmid fall=$&cycle td=dn_r1 > /dev/null
    let duty_high_p = duty_high_p + dp_fall_$&cycle - dp_rise_$&cycle
    let duty_high_n = duty_high_n + dn_fall_$&cycle - dn_rise_$&cycle
    let cycle = cycle + 1
  end
  let duty_outp_pct = 100*duty_high_p/(dp_r5 - dp_r1)
  let duty_outn_pct = 100*duty_high_n/(dn_r5 - dn_r1)
  let duty_freq_ghz = 4/(dp_r5 - dp_r1)/1e9
  echo "duty_freq_ghz = $&duty_freq_ghz"
  echo "duty_outp_pct = $&duty_outp_pct"
  echo "duty_outn_pct = $&duty_outn_pct"
end
.endc
.end
