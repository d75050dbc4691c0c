Tildar filter bench
* =============================================================================
* filter.sp: tildar_lpf preset settling, park error and impedance
* =============================================================================

.options method=trap
.csparam capscale = {cap_scale}
.csparam resscale = {res_scale}

* ---------------------------------------------------------------- supplies
vdut   vdd      0  {vdd}
vbsup  vdd_bias 0  {vdd}
vdrv   vdd_drv  0  {vdd}
vgnd   vss      0  0

* ---------------------------------------------------------------- bias cell
xbias vdd_bias icp ilpf vpre_lo vpre_mid vpre_hi vdd_bias vss tildar_bias
Nl1  icp icp vss vss nmos_lvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'

* ---------------------------------------------------------------- controls
* Sources are inverted by their 2-fin driver. cal_en is high until 80 ns.
* preset_sel steps 00, 01, 10, 00 at 0, 20, 40 and 60 ns.
* vmode is 0 in the transient and is raised to vdd to take cal_en low for .ac.
vcal   cal_t   0       pwl(0 0 80n 0 80.02n {vdd})
vmode  cal_src cal_t   0
vsel1  sel1_src 0      pwl(0 {vdd} 40n {vdd} 40.02n 0 60n 0 60.02n {vdd})
vsel0  sel0_src 0      pwl(0 {vdd} 20n {vdd} 20.02n 0 40n 0 40.02n {vdd})

Nc1  cal_en      cal_src  vdd_drv vdd_drv pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nc2  cal_en      cal_src  vss     vss     nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nc3  preset_sel1 sel1_src vdd_drv vdd_drv pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nc4  preset_sel1 sel1_src vss     vss     nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nc5  preset_sel0 sel0_src vdd_drv vdd_drv pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nc6  preset_sel0 sel0_src vss     vss     nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'

* ---------------------------------------------------------------- device
xdut vctrl cal_en preset_sel1 preset_sel0 vpre_lo vpre_mid vpre_hi ilpf vdd vss tildar_lpf

* ---------------------------------------------------------------- vctrl load
* 10 fF stands in for the pump output and the ring tuning gates. The 1 GOhm
* path to the window centre gives the node a DC level for .ac, as the pump
* would, and is too weak to matter in the transient.
cload  vctrl vss   10f
rhold  vctrl vhold 1g
vhold  vhold 0     {(vdd - 0.05) / 2}
iprobe 0     vctrl dc 0 ac 1u

.control
set num_threads=1

* ---------------------------------------------------------------- calibration
tran 1p 100n 0 10p
let tend = time[length(time) - 1]
if tend < 99.9e-9
  echo "filter bench stopped at $&tend s"
  quit 1
end

* final value of each preset, 0.2 ns before the next edge
let in_mid0 = (time ge 19.7n) and (time le 19.9n)
let in_lo   = (time ge 39.7n) and (time le 39.9n)
let in_hi   = (time ge 59.7n) and (time le 59.9n)
let in_mid1 = (time ge 79.7n) and (time le 79.9n)
let v_mid0 = mean(v(vctrl) * in_mid0) / mean(in_mid0)
let v_lo   = mean(v(vctrl) * in_lo) / mean(in_lo)
let v_hi   = mean(v(vctrl) * in_hi) / mean(in_hi)
let v_mid1 = mean(v(vctrl) * in_mid1) / mean(in_mid1)

* settling: last time vctrl is outside 1% of the step, from the control edge
let win_lo = (time ge 20n) and (time le 39.9n)
let win_hi = (time ge 40n) and (time le 59.9n)
let win_mid = (time ge 60n) and (time le 79.9n)
let out_lo  = abs(v(vctrl) - v_lo) gt (0.01 * abs(v_lo - v_mid0))
let out_hi  = abs(v(vctrl) - v_hi) gt (0.01 * abs(v_hi - v_lo))
let out_mid = abs(v(vctrl) - v_mid1) gt (0.01 * abs(v_mid1 - v_hi))
let settle_lo  = (vecmax(time * out_lo * win_lo) - 20n) * 1e9
let settle_hi  = (vecmax(time * out_hi * win_hi) - 40n) * 1e9
let settle_mid = (vecmax(time * out_mid * win_mid) - 60n) * 1e9
let settle = settle_lo
if settle_hi > settle
  let settle = settle_hi
end
if settle_mid > settle
  let settle = settle_mid
end

let park = mean((v(xdut.node_c1) - v(vpre_mid)) * in_mid1) / mean(in_mid1) * 1e3
let win_cal = (time ge 10n) and (time le 79.9n)
let power = -mean(i(vdut) * v(vdd) * win_cal) / mean(win_cal) * 1e6
let step_lo = (v_lo - v_mid0) * 1e3
let step_hi = (v_hi - v_lo) * 1e3
let vdd_now = v(vdd)[0]

echo "step_lo_mv = $&step_lo"
echo "step_hi_mv = $&step_hi"
echo "settle_lo_ns = $&settle_lo"
echo "settle_hi_ns = $&settle_hi"
echo "settle_mid_ns = $&settle_mid"
echo "settle_ns = $&settle"
echo "park_error_mv = $&park"
echo "power_uw = $&power"

* ---------------------------------------------------------------- impedance
alter vmode dc = $&vdd_now
ac dec 20 10k 1g
let y = 1u / v(vctrl)
let w = 2 * pi * frequency
let last = length(frequency) - 1
let c_total = imag(y[0]) / w[0]
let r_eff = 1 / real(y[last])
let c_node = imag(y[last]) / w[last]
let c_one = c_total - c_node
let c_node = c_node - 1 / (w[last] * w[last] * r_eff * r_eff * c_one)
let c_one = c_total - c_node
let zero = 1 / (2 * pi * r_eff * c_one) / 1e6
let pole = (c_one + c_node) / (2 * pi * r_eff * c_one * c_node) / 1e6
let c_vctrl = (c_node - 10f - 95f * capscale) * 1e15
let r_kohm = real(r_eff) / 1e3

echo "zero_mhz = $&zero"
echo "pole_mhz = $&pole"
echo "r_eff_kohm = $&r_kohm"
echo "c_vctrl_ff = $&c_vctrl"

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc

.end
