* Tildar ring oscillator: tuning curves of every band and vctrl pin capacitance
* =============================================================================
* ring_curves.sp: ring tuning curves and vctrl load
* =============================================================================

.options method=trap

* =============================================================================
* Supplies and controls
* =============================================================================
vgnd     vss       0      0
vsup     vdd       vss    {vdd}
vsup_vco vdd_vco   vss    {vdd}
vtune    vctrl_dc  vss    {vdd-0.25}
vb3      band3     vss    0
vb2      band2     vss    0
vb1      band1     vss    0
vb0      band0     vss    0

* Small vctrl step for the capacitance runs, zero in the sweep
vstep    vctrl     vctrl_dc pwl(0 0 2n 0 2.1n 0)

ven      en_src    vss    pwl(0 0 50p 0 70p {vdd})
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
let vlevel  = @vsup[dc]
let vmid    = vlevel/2
let vlo     = 0.2
let vhi     = @vtune[dc]
let points  = 6
let period  = 0.3n
let tguess  = 0
let tstop   = 0
let tstep   = 0
let tend    = 0
let tmax    = 0
let span    = 0
let fghz    = 0
let pmw     = 0
let vtuning = vlo
let run     = 0
let level0  = 0
let level1  = 0
let level2  = 0
let level3  = 0
save outp vsup_vco#branch vstep#branch
echo "band,vctrl,f_ghz,power_mw" > ring_curves.csv

* =============================================================================
* Sweep, slow end of each band first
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

  let point = 0
  while point < points
    let vtuning = vlo + point*(vhi - vlo)/(points - 1)
    alter vtune dc = $&vtuning
    if point = 0
      let tguess = 1.35*period
    else
      let tguess = period
    end
    let tstop = 10p*ceil((1.6n + 11.5*tguess)/10p)
    let tstep = 1p
    if tguess > 140p
      let tstep = 2p
    end
*   The largest step is held 3% under the print step, as in the ring bench,
*   to avoid an abort on the last step.
    let tmax = 0.97*tstep
    tran $&tstep $&tstop 0 $&tmax uic

    let tend = time[length(time) - 1]
    let tfirst = -1
    let tlast = -1
    let isup = 1
    if tend < 0.999*tstop
      echo "ERROR: run $&run stopped at $&tend of $&tstop"
    else
      meas tran tfirst when v(outp)=$&vmid rise=1 td=1.57n > /dev/null
      meas tran tlast  when v(outp)=$&vmid rise=11 td=1.57n > /dev/null
    end
    if tfirst > 0 and tlast > tfirst
      meas tran isup avg vsup_vco#branch from=tfirst to=tlast > /dev/null
    end
*   A row is written only from this run's own measurements.
    if tfirst > 0 and tlast > tfirst and isup < 0
      let span = tlast - tfirst
      let fghz = 10/span/1e9
      let pmw = -isup*vlevel*1e3
      if point = 0
        let period = span/10
      end
      echo "$&band,$&vtuning,$&fghz,$&pmw" >> ring_curves.csv
    else
      echo "ERROR: band $&band at $&vtuning V gave no ten periods"
    end
    destroy all
    let run = run + 1
    let point = point + 1
  end
  let band = band + 1
end

* =============================================================================
* vctrl pin capacitance while running
* =============================================================================
* Band 2 at the window centre runs near 5 GHz. The ring is run twice with a
* step of +25 mV and -25 mV on vctrl, and the difference of the charge that
* the step source delivers cancels the ripple that the tail node couples in.
* vctrl carries no top-level wire load here, so the figure is the ring's own.
alter vb0 dc = 0
alter vb1 dc = $&vlevel
alter vb2 dc = 0
alter vb3 dc = 0
let vtuning = (vlo + vhi)/2
alter vtune dc = $&vtuning
let qplus = 0
let qminus = 0

alter @vstep[pwl] = [ 0 0 2n 0 2.1n 0.025 ]
tran 1p 3n uic
let qplus_run = 0
meas tran qplus_run integ vstep#branch from=1.95n to=2.6n > /dev/null
let qplus = qplus_run
destroy all

alter @vstep[pwl] = [ 0 0 2n 0 2.1n -0.025 ]
tran 1p 3n uic
let qminus_run = 0
meas tran qminus_run integ vstep#branch from=1.95n to=2.6n > /dev/null
let qminus = qminus_run
destroy all

let cvctrl = abs(qplus - qminus)/0.05
let cvctrl_ff = cvctrl*1e15
echo "cvctrl_ff = $&cvctrl_ff"
.endc
.end
