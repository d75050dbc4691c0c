* Tildar model fit: ring tuning path from a vctrl step
* =============================================================================
* fit_tuning.sp: ring frequency after a small vctrl step through R
* =============================================================================
* Run in a folder that holds corner.spice, cells.spice and params.inc (band3
* to band0 as 0 or 1, vtune, vstep, r_tune, tune_at, tune_step and
* tune_stop), written by tildar.model. The ring is loaded as in fit_ring.sp.

.include corner.spice
.include cells.spice
.include params.inc
* abstol 100 pA, as in benches/ring.sp and benches/tuning.sp, where the
* reason and its effect on the ring's frequency and tuning pole are given
.options method=trap abstol=1e-10
.param ring_enable = 0.42n
.param tune_edge   = 15p

vgnd vss 0 0
vsup vdd vss {vdd}
vsup_vco vdd_vco vss {vdd}
vb3 band3 vss {band3 * vdd}
vb2 band2 vss {band2 * vdd}
vb1 band1 vss {band1 * vdd}
vb0 band0 vss {band0 * vdd}

* vctrl through the filter's R, without C2, so that its edge stays sharp.
* The reference run steps by 0 V on the same breakpoints, so the two runs
* stay equal up to the step.
vtune tune_src vss pwl(0 {vtune} {tune_at} {vtune} {tune_at + tune_edge} {vtune + vstep})
rtune tune_src vctrl {r_tune}

ven en_src vss pwl(0 0 0.4n 0 {ring_enable} {vdd})
ren en_src vco_en 1k
.ic v(xdut.p1)=0.01 v(xdut.p2)={vdd} v(xdut.p3)=0 v(xdut.p4)={vdd}
.ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd}

* ---------------------------------------------------------------- ring and its loads
xdut vctrl band3 band2 band1 band0 vco_en outp outn vdd_vco vss tildar_vco
xdiv outp vss q0 q1 vdd vss tildar_div4
xdiv16 q0 vdd q16 q16b vdd vss tildar_div4
xbuf outn clk_out vdd vss tildar_outbuf
cclk clk_out vss 20f

* next-stage inverters, 2 fins
.subckt ring_load a vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nn y a vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
.ends
xl16 q16 vdd vss ring_load
xl16b q16b vdd vss ring_load
xlq1 q1 vdd vss ring_load
xlpfd q0 vdd vss ring_load

cw_vctrl vctrl vss {4*cwire}
cw_outp outp vss {4*cwire}
cw_outn outn vss {4*cwire}
cw_q0 q0 vss {4*cwire}
cw_q1 q1 vss {4*cwire}
cw_q16 q16 vss {4*cwire}
cw_q16b q16b vss {4*cwire}
cw_clk_out clk_out vss {4*cwire}

.tran {tune_step} {tune_stop} 0 {0.97 * tune_step} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp vctrl
run
let reached = time[length(time) - 1]
let points = length(time)
print reached
print points
wrdata tuning.txt v(outp) v(vctrl)
.endc
.end
