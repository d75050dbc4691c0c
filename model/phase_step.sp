* Tildar behavioural loop: phase step from lock
* =============================================================================
* phase_step.sp: the model loop with held controls and a stepped reference
* =============================================================================
* Run in a folder that holds params.inc, reference.inc and tildar_osc.osdi,
* written by tildar.model. The loop starts closed at the band, trim and
* vctrl of params.inc; reference.inc advances the reference by the step.

.include params.inc
.include loop.sp
.include reference.inc

vrun run_a 0 1

* ---------------------------------------------------------------- held controls
vband3 band3_a 0 {band3}
vband2 band2_a 0 {band2}
vband1 band1_a 0 {band1}
vband0 band0_a 0 {band0}
vtrim5 trim5_a 0 {trim5}
vtrim4 trim4_a 0 {trim4}
vtrim3 trim3_a 0 {trim3}
vtrim2 trim2_a 0 {trim2}
vtrim1 trim1_a 0 {trim1}
vtrim0 trim0_a 0 {trim0}
vtrack track_a 0 1
vcp    cp_a 0 1
vcal   cal_a 0 0
vsel1  sel1_a 0 0
vsel0  sel0_a 0 0
vvco   vco_a 0 1
vslow  slow_a 0 0

.ic v(vctrl)={vstart} v(c1)={vstart} v(tune_a)={vstart} v(tune)={vstart}
.options method=trap
.tran 0.5n {stop} 0 {max_step} uic

.control
set num_threads=1
pre_osdi tildar_osc.osdi
set wr_singlescale
set wr_vecnames
set numdgt=12
save vctrl
run
let reached = time[length(time) - 1]
print reached
eprvcd ref2 fb > events.vcd
linearize vctrl
wrdata vctrl.txt v(vctrl)
.endc
.end
