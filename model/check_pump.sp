* Tildar model check: pump currents at one code and vctrl
* =============================================================================
* check_pump.sp: tracked up and down currents at a lock point
* =============================================================================
* Run in a folder that holds corner.spice, cells.spice and params.inc (trim5
* to trim0 as 0 or 1 and vhold), written by tildar.model. The pump is biased
* as in the network fit, with vctrl held at vhold and tracking on.

.include corner.spice
.include cells.spice
.include params.inc
.csparam vdd = {vdd}

* With the feedthrough cancel devices (drain tied to source) direct iteration
* can meet a singular matrix, as under the planted fault pump_reference_half
* at ff, so every operating point starts with gmin stepping.
.options noopiter

vsup vdd 0 {vdd}
xbias vdd icp ilpf lo mid hi vdd 0 tildar_bias
Nlpf ilpf ilpf 0 0 nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xcp up upb dn dnb t5 t4 t3 t2 t1 t0 trk vdd icp mid vctrl vdd 0 tildar_cp
cw vctrl 0 {4*cwire}

* up alone first
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vt5 t5 0 {trim5 * vdd}
vt4 t4 0 {trim4 * vdd}
vt3 t3 0 {trim3 * vdd}
vt2 t2 0 {trim2 * vdd}
vt1 t1 0 {trim1 * vdd}
vt0 t0 0 {trim0 * vdd}
vtrk trk 0 {vdd}
vmeas vctrl 0 {vhold}
.nodeset v(xcp.dummy)={vhold}

.control
set numdgt=12
op
let pump_up = abs(i(vmeas))
print pump_up
alter vup dc = 0
alter vupb dc = $&vdd
alter vdn dc = $&vdd
alter vdnb dc = 0
op
let pump_dn = abs(i(vmeas))
print pump_dn
echo "done = 1"
.endc
.end
