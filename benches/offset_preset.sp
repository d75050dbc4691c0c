* Tildar offset bench: presets
* =============================================================================
* offset_preset.sp: the filter in calibration driving each preset onto vctrl
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice  the corner's header (vdd, cwire)
*   cells.spice   the cell netlists
* so that `ngspice -b offset_preset.sp` in that folder reruns it by hand.

.include corner.spice
.include cells.spice

* supply level for the selects, as a vector of the control block
.csparam supply = {vdd}

* ---------------------------------------------------------------- bias and filter
vsup vdd 0 {vdd}
xbias vdd icp ilpf lo mid hi vdd 0 tildar_bias
Nicp icp icp 0 0 nmos_lvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xlpf vctrl vdd sel1 sel0 lo mid hi ilpf vdd 0 tildar_lpf
cw vctrl 0 {4*cwire}
vsel1 sel1 0 0
vsel0 sel0 0 0

* ---------------------------------------------------------------- presets
* middle (00), low (01) and high (10)
.control
set num_threads=1
op
let x = v(vctrl)
echo "drive_middle_v = $&x"
alter vsel0 dc = supply
op
let x = v(vctrl)
echo "drive_low_v = $&x"
alter vsel0 dc = 0
alter vsel1 dc = supply
op
let x = v(vctrl)
echo "drive_high_v = $&x"
.endc
.end
