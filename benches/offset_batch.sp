* Tildar offset bench: loop runs under threshold mismatch
* =============================================================================
* offset_batch.sp: doubler, PFD, pump, filter and bias around a ring stand-in
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice      the corner's header (vdd, cap_scale, cwire)
*   supply_drive.inc  benches/supply_drive.inc, the supply groups and the
*                     logic's drive of each control
* and, written by tildar.offsetbench for the batch:
*   cells.spice       the cells with a zero delvtrand on every mismatch device,
*                     the ring stand-in and the divider's clock input
*   params.inc        control levels, open or closed, the open run's lag step,
*                     the lock voltage and the run's length
*   options.inc       the solver options of the batch
*   reference.inc     the reference's edges
*   runs.inc          the names of the runs, a control line
*   draws.inc         each run's delvtrand, and in a closed run its starting
*                     lag of fb, as control lines
* so that `ngspice -b offset_batch.sp` in that folder reruns it by hand. Each
* run writes its waves to NAME.txt.

.include corner.spice
.include cells.spice
.include supply_drive.inc
.include params.inc

* ---------------------------------------------------------------- supplies
vvdd_ana vdd_ana_pad 0 dc {vdd}
xvdd_ana vdd_ana_pad vdd_ana supply_group
vvdd_dig vdd_dig_pad 0 dc {vdd}
xvdd_dig vdd_dig_pad vdd_dig supply_group

* ---------------------------------------------------------------- reference
* real edges (reference.inc) through the source's 500 Ohm
.include reference.inc
rref ref_src ref_in 500

* ---------------------------------------------------------------- controls
vtrim0 trim0_drive 0 dc {trim0*vdd}
xtrim0 trim0_drive trim0 control_wire
vtrim1 trim1_drive 0 dc {trim1*vdd}
xtrim1 trim1_drive trim1 control_wire
vtrim2 trim2_drive 0 dc {trim2*vdd}
xtrim2 trim2_drive trim2 control_wire
vtrim3 trim3_drive 0 dc {trim3*vdd}
xtrim3 trim3_drive trim3 control_wire
vtrim4 trim4_drive 0 dc {trim4*vdd}
xtrim4 trim4_drive trim4 control_wire
vtrim5 trim5_drive 0 dc {trim5*vdd}
xtrim5 trim5_drive trim5 control_wire
vtrack_en track_en_drive 0 dc {track_en*vdd}
xtrack_en track_en_drive track_en control_wire
vcp_en cp_en_drive 0 dc {cp_en*vdd}
xcp_en cp_en_drive cp_en control_wire
vcal_en cal_en_drive 0 dc {cal_en*vdd}
xcal_en cal_en_drive cal_en control_wire
vpreset_sel1 preset_sel1_drive 0 dc {preset_sel1*vdd}
xpreset_sel1 preset_sel1_drive preset_sel1 control_wire
vpreset_sel0 preset_sel0_drive 0 dc {preset_sel0*vdd}
xpreset_sel0 preset_sel0_drive preset_sel0 control_wire
vbias_en bias_en_drive 0 dc {bias_en*vdd}
xbias_en bias_en_drive bias_en control_wire

* ---------------------------------------------------------------- ring stand-in
* A closed run follows vctrl, an open run holds the ring at the output
* frequency. lag delays fb by that many picoseconds. An open run steps it
* from lag_early to lag_late in the quiet time of its second segment, and a
* closed run starts each run at the lag that draws.inc sets. Both branches
* are read, so a closed run's params.inc holds the step at zero.
vclose close 0 {closed}
.if (closed == 1)
vlag lag 0 dc 0
.else
vlag lag 0 pwl(0 {lag_early} {lag_step_at} {lag_early} {lag_step_end} {lag_late})
.endif

* ---------------------------------------------------------------- blocks
* joined as in tildar_core, with the ring and first divider behavioural and
* the second divider reduced to its clock input
xdoubler ref_in ref2 vdd_dig 0 tildar_doubler
xpfd ref2 fb up upb dn dnb vdd_dig 0 tildar_pfd
xcp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en icp vpre_mid
+ vctrl vdd_ana 0 tildar_cp
xlpf vctrl cal_en preset_sel1 preset_sel0 vpre_lo vpre_mid vpre_hi ilpf vdd_ana 0 tildar_lpf
xbias bias_en icp ilpf vpre_lo vpre_mid vpre_hi vdd_ana 0 tildar_bias
xring vctrl fb close lag vdd_dig 0 tildar_ring_model
xdiv16 fb vdd_dig 0 tildar_div4_clock

* ---------------------------------------------------------------- wires
cw_ref_in ref_in 0 {4*cwire}
cw_ref2 ref2 0 {4*cwire}
cw_fb fb 0 {4*cwire}
cw_up up 0 {4*cwire}
cw_upb upb 0 {4*cwire}
cw_dn dn 0 {4*cwire}
cw_dnb dnb 0 {4*cwire}
cw_vctrl vctrl 0 {4*cwire}
cw_icp icp 0 {4*cwire}
cw_ilpf ilpf 0 {4*cwire}
cw_vpre_lo vpre_lo 0 {4*cwire}
cw_vpre_mid vpre_mid 0 {4*cwire}
cw_vpre_hi vpre_hi 0 {4*cwire}

* ---------------------------------------------------------------- start
.ic v(vctrl)={v_lock} v(xlpf.node_c1)={v_lock}
* The operating point leaves the PFD's flip-flops half way, and the first
* edge then gives a pulse of 15 mV on vctrl, so they start reset.
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
* The stand-in's output starts low for any lag within a quarter of its
* period, so fb starts low too. Left free, fb and the second divider's clock
* input could sit at mid-rail, and the operating point of seed 5 at tt then
* failed in its batch and alone.
.ic v(fb)=0 v(xring.q0b)={vdd}

* ---------------------------------------------------------------- runs
* The default charge tolerance of 10 fC lets the step stay at its limit
* through edges that move a few fF, which misplaces them by a picosecond or
* more, so it is set to 0.01 fC.
.options method=trap chgtol=1e-17
* the retries' options, after the deck's own so that they can change the method
.include options.inc
.tran 1p {stop} 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref2) v(fb) v(vctrl) v(xlpf.node_c1) v(xcp.dummy)
.include runs.inc
* A run that fails leaves no plot, so its end-time echo and wrdata fail too
* instead of repeating the previous run's data.
foreach tag $runs
  destroy all
.include draws.inc
  run
  let tstop = time[length(time)-1]
  echo "reached $tag = $&tstop"
  wrdata {$tag}.txt v(ref2) v(fb) v(vctrl) v(xlpf.node_c1) v(xcp.dummy)
end
quit
.endc
.end
