* Tildar noise bench: ring frequency at one vctrl
* =============================================================================
* noise_timing.sp: ring period after settling, and the ring's states if asked
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice   the corner's header (vdd, res_scale, cap_scale, cwire)
*   cells.spice    the cell netlists
*   circuit.spice  benches/noise_ring_circuit.sp
*   params.inc     written by tildar.noisebench: vctrl, band bits, step,
*                  stop, level, settling time, periods timed and write_states
* so that `ngspice -b noise_timing.sp` in that folder reruns it by hand.

.include corner.spice
.include cells.spice
.include params.inc
.options method=trap
.include circuit.spice

* stages alternate at the start
.ic v(xdut.p1)={vdd} v(xdut.p2)=0 v(xdut.p3)={vdd} v(xdut.p4)=0
.ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd}
* abstol 100 pA, as in benches/ring.sp: at the default 1 pA this ring run
* took 5.6 Newton iterations a time point at reltol 1e-4, at 100 pA 3.0, and
* its last timed edge moved by 1 fs (ring_0 of the CI run at commit 2b063a0
* at ss, rerun by hand)
.options reltol=1e-4 abstol=1e-10

* $& writes six significant digits into a command, which holds the level,
* the settling time and the rise count exactly
.csparam level = {level}
.csparam settle = {settle}
.csparam timed = {timed}
.csparam last_rise = {timed + 1}
.csparam write_states = {write_states}
.tran {step} {stop} 0 {max_step} uic

.control
set num_threads=1
if write_states
  save all
else
  save outp
end
run
let tend = time[length(time) - 1]
print tend

* period of outp over the timed rises
meas tran tfirst when v(outp)=$&level rise=1 td=$&settle
meas tran tlast when v(outp)=$&level rise=$&last_rise td=$&settle
let fring = timed/(tlast - tfirst)
echo "fring = $&fring"

* every node on the 1 ps grid, for the frozen states
if write_states
  linearize
  set filetype=ascii
  write states.raw
end
echo "done = 1"
quit
.endc
.end
