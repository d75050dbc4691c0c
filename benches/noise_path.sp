* Tildar noise bench: reference path edges
* =============================================================================
* noise_path.sp: doubler and PFD waves for the frozen crossings
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice   the corner's header (vdd, res_scale, cap_scale, cwire)
*   cells.spice    the cell netlists
*   circuit.spice  benches/noise_path_circuit.sp
*   params.inc     written by tildar.noisebench: source timing, hold, step
*                  and stop
* so that `ngspice -b noise_path.sp` in that folder reruns it by hand.

.include corner.spice
.include cells.spice
.include params.inc
.options method=trap
.include circuit.spice

.ic v(xcp.dummy)={hold}
.tran {step} {stop} 0 {max_step} uic

* every node on the 1 ps grid
.control
set num_threads=1
save all
run
let tend = time[length(time) - 1]
print tend
linearize
set filetype=ascii
write path.raw
echo "done = 1"
quit
.endc
.end
