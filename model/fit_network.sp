* Tildar model fit: filter, presets and pump
* =============================================================================
* fit_network.sp: filter admittance, presets, drive, park and pump currents
* =============================================================================
* Run in a folder that holds corner.spice (models and corner parameters, vdd
* among them), cells.spice (the cell netlists) and params.inc (sweep_low,
* sweep_high, sweep_step and sweep_middle), written by tildar.model.

.include corner.spice
.include cells.spice
.include params.inc
.options method=trap
.csparam vdd = {vdd}
.csparam sweep_low = {sweep_low}
.csparam sweep_end = {sweep_high + 0.1 * sweep_step}
.csparam sweep_step = {sweep_step}
.csparam sweep_middle = {sweep_middle}

* ---------------------------------------------------------------- loop mode
* Pump idle at code 32 with tracking on, filter with cal_en low, ring enabled
* in band 8: the admittance at vctrl gives R, C1 and everything on vctrl.
vsup_a vdd_a 0 {vdd}
xbias_a vdd_a icp_a ilpf_a lo_a mid_a hi_a vdd_a 0 tildar_bias
xcp_a 0 vdd_a 0 vdd_a vdd_a 0 0 0 0 0 vdd_a vdd_a icp_a mid_a vctrl_a vdd_a 0 tildar_cp
xlpf_a vctrl_a 0 0 0 lo_a mid_a hi_a ilpf_a vdd_a 0 tildar_lpf
xvco_a vctrl_a vdd_a 0 0 0 vdd_a ringp_a ringn_a vdd_a 0 tildar_vco
cw_a vctrl_a 0 {4*cwire}
ea drive_a 0 mid_a 0 1
va vctrl_a drive_a dc 0 ac 1

* ---------------------------------------------------------------- calibration mode
* cal_en high: the preset buffer drives vctrl and C1 is parked.
vsup_b vdd_b 0 {vdd}
xbias_b vdd_b icp_b ilpf_b lo_b mid_b hi_b vdd_b 0 tildar_bias
Nicp_b icp_b icp_b 0 0 nmos_lvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xlpf_b vctrl_b vdd_b sel1_b sel0_b lo_b mid_b hi_b ilpf_b vdd_b 0 tildar_lpf
cw_b vctrl_b 0 {4*cwire}
vsel1 sel1_b 0 0
vsel0 sel0_b 0 0
ib 0 vctrl_b dc 0 ac 0
ipark 0 xlpf_b.node_c1 dc 0 ac 0

* ---------------------------------------------------------------- pump
vsup_c vdd_c 0 {vdd}
xbias_c vdd_c icp_c ilpf_c lo_c mid_c hi_c vdd_c 0 tildar_bias
Nlpf_c ilpf_c ilpf_c 0 0 nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xcp_c up_c upb_c dn_c dnb_c t5 t4 t3 t2 t1 t0 trk_c vdd_c icp_c mid_c vctrl_c vdd_c 0 tildar_cp
cw_c vctrl_c 0 {4*cwire}
vup up_c 0 0
vupb upb_c 0 {vdd}
vdn dn_c 0 0
vdnb dnb_c 0 {vdd}
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vtrk trk_c 0 0
vmeas vctrl_c 0 {sweep_middle}
.nodeset v(xcp_c.dummy)={sweep_middle}

.control
set num_threads=1
set numdgt=12

* ---------------------------------------------------------------- operating points
op
let preset_middle_v = v(mid_b)
let drive_middle_v = v(vctrl_b)
let park_v = v(xlpf_b.node_c1)
print preset_middle_v drive_middle_v park_v
alter vsel0 dc = $&vdd
op
let drive_low_v = v(vctrl_b)
print drive_low_v
alter vsel0 dc = 0
alter vsel1 dc = $&vdd
op
let drive_high_v = v(vctrl_b)
print drive_high_v
alter vsel1 dc = 0

* ---------------------------------------------------------------- admittances
ac lin 1 10k 10k
let c_low_f = imag(-i(va)) / (2 * pi * 10e3)
print c_low_f
ac lin 1 2e9 2e9
let g_high = real(-i(va))
let c_high_f = imag(-i(va)) / (2 * pi * 2e9)
print g_high c_high_f
alter ib ac = 1
ac lin 1 1e6 1e6
let r_drive = real(v(vctrl_b))
print r_drive
alter ib ac = 0
alter ipark ac = 1
ac lin 1 10k 10k
let r_park = real(v(xlpf_b.node_c1))
print r_park
alter ipark ac = 0

* ---------------------------------------------------------------- pump currents, code 32
alter vup dc = $&vdd
alter vupb dc = 0
dc vmeas $&sweep_low $&sweep_end $&sweep_step
wrdata pump_up_off.txt i(vmeas)
alter vup dc = 0
alter vupb dc = $&vdd
alter vdn dc = $&vdd
alter vdnb dc = 0
dc vmeas $&sweep_low $&sweep_end $&sweep_step
wrdata pump_dn_off.txt i(vmeas)
alter vtrk dc = $&vdd
dc vmeas $&sweep_low $&sweep_end $&sweep_step
wrdata pump_dn_on.txt i(vmeas)
alter vdn dc = 0
alter vdnb dc = $&vdd
alter vup dc = $&vdd
alter vupb dc = 0
dc vmeas $&sweep_low $&sweep_end $&sweep_step
wrdata pump_up_on.txt i(vmeas)

* ---------------------------------------------------------------- code check, 63 and 16
alter vtrk dc = 0
alter vmeas dc = $&sweep_middle
alter vt4 dc = $&vdd
alter vt3 dc = $&vdd
alter vt2 dc = $&vdd
alter vt1 dc = $&vdd
alter vt0 dc = $&vdd
op
let pump_up_63 = i(vmeas)
print pump_up_63
alter vt5 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let pump_up_16 = i(vmeas)
print pump_up_16
alter vt5 dc = $&vdd
alter vt4 dc = 0
op
let pump_up_32 = i(vmeas)
print pump_up_32
echo "done = 1"
.endc
.end
