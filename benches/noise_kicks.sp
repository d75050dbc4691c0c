* Tildar noise bench: charge kicks into the running ring
* =============================================================================
* noise_kicks.sp: ring with short current pulses into its nodes
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice   the corner's header (vdd, res_scale, cap_scale, cwire)
*   cells.spice    the cell netlists
*   circuit.spice  benches/noise_ring_circuit.sp
*   params.inc     written by tildar.noisebench: vctrl, band bits, step and stop
*   kicks.inc      written by tildar.noisebench: one current source a kicked
*                  node, with a 3 ps trapezoid of current a kick
* so that `ngspice -b noise_kicks.sp` in that folder reruns it by hand.

.include corner.spice
.include cells.spice
.include params.inc
.options method=trap
.include circuit.spice
.include kicks.inc

* stages alternate at the start
.ic v(xdut.p1)={vdd} v(xdut.p2)=0 v(xdut.p3)={vdd} v(xdut.p4)=0
.ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd}
* abstol 100 pA, as in noise_timing.sp: in the kick run of the CI run at
* commit 2b063a0 at ss, rerun by hand, the ring's edges moved by 10 fs at
* most and each period by 17 fs at most, against period shifts of up to
* 1.5 ps where the kicks land, for 187 against 337 s of CPU, and the noise
* bench at ss then read 2.2580 against 2.2595 ps of jitter (signoff sim
* after commit c9492a7)
.options reltol=1e-4 abstol=1e-10
.tran {step} {stop} 0 {max_step} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.p1 xdut.n1 xdut.p2 xdut.n2 xdut.p3 xdut.n3 xdut.p4 xdut.n4
run
let tend = time[length(time) - 1]
print tend
wrdata kicks.txt v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3) v(xdut.p4) v(xdut.n4)
let points = length(time)
echo "time_points = $&points"
echo "done = 1"
quit
.endc
.end
