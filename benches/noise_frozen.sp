* Tildar noise bench: circuit frozen at one instant
* =============================================================================
* noise_frozen.sp: noise of held nodes at a frozen ring state or crossing
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice   the corner's header (vdd, res_scale, cap_scale, cwire)
*   cells.spice    the cell netlists
*   circuit.spice  benches/noise_ring_circuit.sp (ring states and first
*                  divider) or benches/noise_path_circuit.sp (doubler, PFD)
*   params.inc     written by tildar.noisebench: the circuit's parameters
*   holds.inc      written by tildar.noisebench: a source on every node at
*                  its voltage at the instant, and a probe on each sensed one
*   noise.inc      written by tildar.noisebench: a .noise sweep for each
*                  sensed node, then the AC capacitance of p2 and p4 (ring
*                  states) or the current through the sensed node's source
*                  (crossings)
* so that `ngspice -b noise_frozen.sp` in that folder reruns it by hand.
*
* Every node is held, so each probe reads only the current noise of the
* devices on its own node.

.include corner.spice
.include cells.spice
.include params.inc
.options method=trap
.include circuit.spice
.include holds.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include noise.inc
echo "done = 1"
.endc
.end
