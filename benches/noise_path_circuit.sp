* =============================================================================
* noise_path_circuit.sp: doubler, PFD and pump of the noise bench's path run
* =============================================================================
* Included as circuit.spice by noise_path.sp and, for the doubler and PFD
* crossings, by noise_frozen.sp. It takes vdd, res_scale, cap_scale and cwire
* from the corner's header, and from the run's params.inc the reference's
* timing (ref_start, edge, ref_width, ref_period), that of ref2 and fb
* (ref2_start, fb_start, fb_width, fb_period) and the voltage that holds the
* pump's output (hold).

* -----------------------------------------------------------------------------
* Supplies and sources
* -----------------------------------------------------------------------------
vsup  vdd      0  {vdd}
vpump vdd_pump 0  {vdd}
vhigh high     0  {vdd}

* reference with 49% duty through the source's 500 Ohm
vref ref_src 0 pulse(0 {vdd} {ref_start} {edge} {edge} {ref_width} {ref_period})
rref ref_src ref_in 500

* -----------------------------------------------------------------------------
* Doubler into a loaded PFD
* -----------------------------------------------------------------------------
xdbl  ref_in ref2d vdd 0 tildar_doubler
xpfdd ref2d fbd upd upbd dnd dnbd vdd 0 tildar_pfd
rfbd  fbd 0 1k

* -----------------------------------------------------------------------------
* PFD from its own ref2 and fb, into the pump
* -----------------------------------------------------------------------------
* ref2 and fb come delayed from the first ref_in rise, so each block is read
* at the second rise of its cause
vr2 r2_src 0 pulse(0 {vdd} {ref2_start} 15p 15p 45p {fb_period})
vfb fb_src 0 pulse(0 {vdd} {fb_start} 15p 15p {fb_width} {fb_period})
rr2 r2_src ref2 200
rfb fb_src fb 200
xpfd ref2 fb up upb dn dnb vdd 0 tildar_pfd

xbias high icp ilpf lo mid hi vdd_pump 0 tildar_bias
Nlpf  ilpf ilpf 0 0 nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xcp   up upb dn dnb high 0 0 0 0 0 0 high icp mid vctrl_p vdd_pump 0 tildar_cp
rhold vctrl_p vhold {2k*res_scale}
chold vctrl_p 0 {100f*cap_scale}
vhold vhold 0 {hold}

* wires
cw_ref_in ref_in 0 {4*cwire}
cw_ref2d  ref2d  0 {4*cwire}
cw_ref2   ref2   0 {4*cwire}
cw_fb     fb     0 {4*cwire}
cw_up     up     0 {4*cwire}
cw_upb    upb    0 {4*cwire}
cw_dn     dn     0 {4*cwire}
cw_dnb    dnb    0 {4*cwire}
