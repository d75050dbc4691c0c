* Tildar model fit: doubler, PFD and second divider
* =============================================================================
* fit_blocks.sp: doubler delay and pulse, PFD delays and widths, fb stages
* =============================================================================
* Run in a folder that holds corner.spice, cells.spice and params.inc
* (f_ref, duty and blocks_stop), written by tildar.model.

.include corner.spice
.include cells.spice
.include params.inc
.options method=trap
.param period = {1 / f_ref}
.param fb_period = {0.5 / f_ref}
.param edge = 20p
.param start = 0.3n
.param hold = {(vdd - 0.05) / 2}

vsup vdd 0 pwl(0 0 100p {vdd})
vpump vdd_pump 0 pwl(0 0 100p {vdd})
vhigh high 0 pwl(0 0 100p {vdd})

* next-stage inverters, 2 fins
.subckt block_load a vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nn y a vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
.ends
.subckt block_buffer a y vdd vss
Np1 m a vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nn1 m a vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Np2 y m vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nn2 y m vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
.ends

* ---------------------------------------------------------------- doubler into the PFD
vref ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {duty * period - edge} {period})
rref ref_src ref_in 500
xdbl ref_in ref2d vdd 0 tildar_doubler
xpfdd ref2d fbd upd upbd dnd dnbd vdd 0 tildar_pfd
rfbd fbd 0 1k
xlu upd vdd 0 block_load
xlub upbd vdd 0 block_load
xld dnd vdd 0 block_load
xldb dnbd vdd 0 block_load
cw_ref_in ref_in 0 {4*cwire}
cw_ref2d ref2d 0 {4*cwire}

* ---------------------------------------------------------------- PFD at zero phase into the pump
vr2 r2_src 0 pulse(0 {vdd} {start} 15p 15p 45p {fb_period})
vfb fb_src 0 pulse(0 {vdd} {start} 15p 15p {fb_period / 2 - 15p} {fb_period})
rr2 r2_src ref2 200
rfb fb_src fb 200
xpfd ref2 fb up upb dn dnb vdd 0 tildar_pfd
xbias high icp ilpf lo mid hi vdd_pump 0 tildar_bias
Nlpf ilpf ilpf 0 0 nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xcp up upb dn dnb high 0 0 0 0 0 0 high icp mid vctrl_p vdd_pump 0 tildar_cp
rhold vctrl_p vhold {2k*res_scale}
chold vctrl_p 0 {100f*cap_scale}
vhold vhold 0 {hold}
.ic v(xcp.dummy)={hold} v(vctrl_p)={hold}
cw_ref2 ref2 0 {4*cwire}
cw_fb fb 0 {4*cwire}
cw_up up 0 {4*cwire}
cw_upb upb 0 {4*cwire}
cw_dn dn 0 {4*cwire}
cw_dnb dnb 0 {4*cwire}

* ---------------------------------------------------------------- second divider on fb
vclk clk_src 0 pulse({vdd} 0 {start} {edge} {edge} {fb_period / 2 - edge} {fb_period})
xclk clk_src fbc vdd 0 block_buffer
xdiv16 fbc vdd fb16 fbq1 vdd 0 tildar_div4
xl16 fb16 vdd 0 block_load
xlq1 fbq1 vdd 0 block_load
cw_fbc fbc 0 {4*cwire}
cw_fb16 fb16 0 {4*cwire}
cw_fbq1 fbq1 0 {4*cwire}

.tran 1p {blocks_stop} 0 1p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save ref_in ref2d ref2 fb up dn fbc fb16 fbq1
run
let reached = time[length(time) - 1]
print reached
wrdata blocks.txt v(ref_in) v(ref2d) v(ref2) v(fb) v(up) v(dn) v(fbc) v(fb16) v(fbq1)
.endc
.end
