* Tildar behavioural loop: cold start with the logic
* =============================================================================
* cold_start.sp: the model loop closed by tildar_ctrl from reset
* =============================================================================
* Run in a folder that holds params.inc, tildar_osc.osdi and the logic's
* Verilator library tildar_ctrl_cosim.so, all written by tildar.model.

.include params.inc
.include loop.sp

* ---------------------------------------------------------------- reference
* 1 fs edges; run_a is low from gap_start to gap_end
vref ref_a 0 pulse(0 1 {ref_start} 1f 1f {duty / f_ref - 1f} {1 / f_ref})
vrun run_a 0 pwl(0 1 {gap_start} 1 {gap_start + 1f} 0 {gap_end} 0 {gap_end + 1f} 1)

* ---------------------------------------------------------------- logic
vrst rst_a 0 pwl(0 0 {reset_release} 0 {reset_release + 1f} 1)
arst [rst_a] [rst_n] adc_ideal
aone one pullup
azero zero pulldown

* d_cosim lists each Verilator vector most significant bit first: the first
* node is din[28] and dout[35], the last din[0] and dout[0]
alogic [fb16 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero fbq1 fb16_clock rst_n ref_in]
+ [prdata15 prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8 prdata7
+ prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0 ring_fail search_fail lock
+ bias_en vco_en preset_sel1 preset_sel0 cal_en cp_en track_en trim5 trim4 trim3 trim2
+ trim1 trim0 band3 band2 band1 band0] logic
.model logic d_cosim simulation="./tildar_ctrl_cosim.so"

acontrols [band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en
+ cal_en preset_sel1 preset_sel0 vco_en slow]
+ [band3_a band2_a band1_a band0_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a
+ track_a cp_a cal_a sel1_a sel0_a vco_a slow_a] dac_control

* ---------------------------------------------------------------- ring slowed after lock
* slow is set by the first rise of lock and cleared for good by the next rise
* of cal_en, when the loop opens
alocked   one lock NULL NULL locked locked_b dff_fast
areopened locked cal_en NULL NULL reopened reopened_b dff_fast
aslow     [locked reopened_b] slow and_fast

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
eprvcd ref2 fb rst_n lock search_fail ring_fail cp_en cal_en vco_en band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 preset_sel1 preset_sel0 > events.vcd
linearize vctrl
wrdata vctrl.txt v(vctrl)
.endc
.end
