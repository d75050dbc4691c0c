* Tildar offset bench: ring tuning input
* =============================================================================
* offset_ring.sp: load of the ring's vctrl input at 1 GHz
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice  the corner's header (vdd)
*   cells.spice   the cell netlists
*   params.inc    written by tildar.offsetbench: the band bits and vtune,
*                 the lock voltage of the band
* so that `ngspice -b offset_ring.sp` in that folder reruns it by hand.

.include corner.spice
.include cells.spice
.include params.inc

* ---------------------------------------------------------------- ring
vsup vdd 0 {vdd}
vtune vctrl 0 dc {vtune} ac 1
ven vco_en 0 {vdd}
vb0 band0 0 {band0*vdd}
vb1 band1 0 {band1*vdd}
vb2 band2 0 {band2*vdd}
vb3 band3 0 {band3*vdd}
xvco vctrl band3 band2 band1 band0 vco_en outp outn vdd 0 tildar_vco

* ---------------------------------------------------------------- capacitance
.control
set num_threads=1
op
ac lin 1 1.000e+09 1.000e+09
let c = abs(imag(i(vtune))) / (2 * pi * 1.000e+09)
echo "c_ring = $&c"
.endc
.end
