* Tildar noise bench: regulated head with the ring held
* =============================================================================
* noise_frozen_head.sp: vhead noise and capacitance with the ring held
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice   the corner's header (vdd, res_scale, cap_scale, cwire)
*   cells.spice    the cell netlists
*   circuit.spice  benches/noise_ring_circuit.sp
*   params.inc     written by tildar.noisebench: vctrl and band bits
*   holds.inc      written by tildar.noisebench: a source on every ring node
*                  at its voltage in the ring run, and a .nodeset on each
*                  head node
* so that `ngspice -b noise_frozen_head.sp` in that folder reruns it by hand.
*
* The head's own nodes are free. They start from the ring run's values,
* because from 0 V the held ring leaves vhead without conductance and the
* operating point then needs gmin stepping.

.include corner.spice
.include cells.spice
.include params.inc
.options method=trap
.include circuit.spice
.include holds.inc

* vhead shorted for AC through a sense source
vsense  xdut.vhead head_short dc 0 ac 0
cshort  head_short 0 1
hs_vhead s_vhead 0 vsense 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(s_vhead) vsense dec 5 1e3 1e10
wrdata noise_vhead.txt noise1.onoise_spectrum

* capacitance at vhead from 1 V of AC on the sense source
alter vsense ac = 1
ac lin 1 1e9 1e9
let c = abs(imag(i(vsense)))/(2*pi*1e9)
echo "c_vhead = $&c"

op
let v = v(xdut.vhead)
echo "vhead = $&v"
echo "done = 1"
.endc
.end
