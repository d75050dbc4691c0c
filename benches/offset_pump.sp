* Tildar offset bench: pump currents at the lock voltage
* =============================================================================
* offset_pump.sp: up and dn current into vctrl for each seed's draw
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice  the corner's header (vdd)
* and, written by tildar.offsetbench for the run:
*   cells.spice   the cells with a zero delvtrand on every mismatch device
*   params.inc    control levels and the lock voltage
*   options.inc   the solver options of the run
*   runs.inc      the names of the seeds, a control line
*   draws.inc     each seed's delvtrand of the pump and bias, as control lines
* so that `ngspice -b offset_pump.sp` in that folder reruns it by hand.

.include corner.spice
.include cells.spice
.include params.inc
.include options.inc

* supply level for the switches, as a vector of the control block
.csparam supply = {vdd}

* ---------------------------------------------------------------- controls
vsup vdd 0 {vdd}
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim3 trim3 0 {trim3*vdd}
vtrim4 trim4 0 {trim4*vdd}
vtrim5 trim5 0 {trim5*vdd}
vtrack_en track_en 0 {track_en*vdd}
vcp_en cp_en 0 {cp_en*vdd}
vbias_en bias_en 0 {bias_en*vdd}

* ---------------------------------------------------------------- switches
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

* ---------------------------------------------------------------- pump and bias
vhold vctrl 0 {v_lock}
xcp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en icp vpre_mid
+ vctrl vdd 0 tildar_cp
xbias bias_en icp ilpf vpre_lo vpre_mid vpre_hi vdd 0 tildar_bias
Nilpf ilpf ilpf 0 0 nmos_lvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'

* ---------------------------------------------------------------- seeds
* Each seed is solved with up, then dn, steered to vctrl. ngspice can write
* a note of its own right after an echo, so each value ends in a semicolon.
.control
set num_threads=1
.include runs.inc
foreach tag $runs
  destroy all
.include draws.inc
  alter vup dc = supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = supply
  op
  let i_pump = i(vhold)
  echo "up $tag = $&i_pump ;"
  alter vup dc = 0
  alter vupb dc = supply
  alter vdn dc = supply
  alter vdnb dc = 0
  op
  let i_pump = i(vhold)
  echo "dn $tag = $&i_pump ;"
end
quit
.endc
.end
