* Tildar model fit: pump charge on a slice of the loop
* =============================================================================
* fit_slice.sp: doubler, PFD, dividers, pump and filter from the reference
* =============================================================================
* Run in a folder that holds corner.spice, cells.spice, params.inc (trim5 to
* trim0 as 0 or 1, vhold, clock_period, slice_stop and slice_step) and
* reference.inc (the reference edges placed for each phase error), written by
* tildar.model. The ring is replaced by an inverter-buffered clock at
* 8 x f_ref. The disabled ring is left off vctrl: its tuning input moved no
* charge by more than 0.2 aC and took 35 to 43% of the runs' CPU (slice runs
* at tt and ss on the cells of commit ab37933).

.include corner.spice
.include cells.spice
.include params.inc
.include reference.inc
.options method=trap
.param edge = 20p

* The operating point fails at ff with no shunt or with 1 TOhm; 10 GOhm
* moves no charge by more than 0.16 aC (slice runs at tt).
.options rshunt=1e10

vsup vdd 0 {vdd}
rref ref_src ref_in 500

* ---------------------------------------------------------------- doubler, PFD and dividers
xdbl ref_in ref2 vdd 0 tildar_doubler
xpfd ref2 fb up upb dn dnb vdd 0 tildar_pfd
vclk clk_src 0 pulse(0 {vdd} 0.1n {edge} {edge} {clock_period / 2 - edge} {clock_period})
.subckt slice_buffer a y vdd vss
Np1 m a vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nn1 m a vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Np2 y m vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nn2 y m vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
.ends
xclk clk_src ringp vdd 0 slice_buffer
xdiv ringp 0 fb fbq0 vdd 0 tildar_div4
xdiv16 fb vdd fb16 fbq1 vdd 0 tildar_div4

* ---------------------------------------------------------------- pump, filter and bias
* trim bits tied to the supply or to ground
bt5 t5 0 V = {trim5} * v(vdd)
bt4 t4 0 V = {trim4} * v(vdd)
bt3 t3 0 V = {trim3} * v(vdd)
bt2 t2 0 V = {trim2} * v(vdd)
bt1 t1 0 V = {trim1} * v(vdd)
bt0 t0 0 V = {trim0} * v(vdd)
xcp up upb dn dnb t5 t4 t3 t2 t1 t0 vdd vdd icp mid pout vdd 0 tildar_cp
vq pout vctrl 0
xlpf vctrl 0 0 0 lo mid hi ilpf vdd 0 tildar_lpf
xbias vdd icp ilpf lo mid hi vdd 0 tildar_bias
.ic v(vctrl)={vhold} v(xlpf.node_c1)={vhold}

* The operating point leaves the PFD's flip-flops half set and the dividers'
* dynamic nodes floating, so both flip-flops start reset and fb starts high
* with its first rise near 0.55 ns, where the first ref2 edge meets it. With
* fb high the dn side's master node is driven by nothing until fb falls, so
* it is set low as after a reset.
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(xpfd.master_dn)=0
.ic v(xdiv.out0)={vdd} v(xdiv.out1)={vdd} v(xdiv16.out0)=0 v(xdiv16.out1)=0

cw_ref_in ref_in 0 {4*cwire}
cw_ref2 ref2 0 {4*cwire}
cw_fb fb 0 {4*cwire}
cw_fbq0 fbq0 0 {4*cwire}
cw_up up 0 {4*cwire}
cw_upb upb 0 {4*cwire}
cw_dn dn 0 {4*cwire}
cw_dnb dnb 0 {4*cwire}
cw_vctrl vctrl 0 {4*cwire}
cw_icp icp 0 {4*cwire}
cw_ilpf ilpf 0 {4*cwire}
cw_lo lo 0 {4*cwire}
cw_mid mid 0 {4*cwire}
cw_hi hi 0 {4*cwire}
cw_ringp ringp 0 {4*cwire}
cw_fb16 fb16 0 {4*cwire}
cw_fbq1 fbq1 0 {4*cwire}

.tran 1p {slice_stop} 0 {slice_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save ref_in ref2 fb up dn fb16 fbq1 vq#branch
run
let reached = time[length(time) - 1]
print reached
wrdata slice.txt v(ref2) v(fb) i(vq) v(ref_in) v(up) v(dn) v(fb16) v(fbq1)
.endc
.end
