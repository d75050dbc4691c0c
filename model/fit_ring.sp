* Tildar model fit: ring at one or more bands and vctrl levels
* =============================================================================
* fit_ring.sp: ring frequency, start and ring-to-fb delay
* =============================================================================
* Run in a folder that holds corner.spice, cells.spice, params.inc
* (ring_step and ring_stop) and steps.inc (the vctrl and band sources, each
* a PWL that holds one band and level a segment), written by tildar.model.
* The ring is loaded as in the loop: both dividers, the output buffer into
* 20 fF, the PFD's input and wire loads.

.include corner.spice
.include cells.spice
.include params.inc
.include steps.inc
* abstol 100 pA, as in benches/ring.sp, where the reason and its effect on
* the ring's frequencies are given; this deck's band 0 run took 6.9 Newton
* iterations a time point at 1 pA and 3.2 at 100 pA (run by hand)
.options method=trap abstol=1e-10
.param ring_enable = 0.42n

vgnd vss 0 0
vsup vdd vss {vdd}
vsup_vco vdd_vco vss {vdd}

* enable through 1 kOhm, ramped from 0.4 ns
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

.tran {ring_step} {ring_stop} 0 {0.97 * ring_step} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp q0
run
let reached = time[length(time) - 1]
print reached
wrdata ring.txt v(outp) v(q0)
.endc
.end
