Tildar bias bench
* =============================================================================
* bias.sp: tildar_bias start-up, output currents and presets
* =============================================================================

.options method=trap

* ---------------------------------------------------------------- supplies
vdut   vdd     0  {vdd}
vdrv   vdd_drv 0  {vdd}
vgnd   vss     0  0

* ---------------------------------------------------------------- enable
* The source falls at 10 ns, so the 2-fin inverter raises bias_en at 10 ns.
ven  en_src 0  pulse({vdd} 0 10n 20p 20p 1 2)
Nd1  bias_en en_src vdd_drv vdd_drv pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nd2  bias_en en_src vss     vss     nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'

* The corner's passive scales, read back and printed with the figures
rscale scale 0 {res_scale}
cscale scale 0 {cap_scale}

* ---------------------------------------------------------------- device
xdut bias_en icp ilpf vpre_lo vpre_mid vpre_hi vdd vss tildar_bias

* ---------------------------------------------------------------- loads
* Each output feeds a 2-fin nmos_lvt diode, the receiving diode of the pump
* and of the filter. The 0 V sources are ammeters.
vicp   icp  icp_d  0
vilpf  ilpf ilpf_d 0
Nl1  icp_d  icp_d  vss vss nmos_lvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nl2  ilpf_d ilpf_d vss vss nmos_lvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'

.control
set num_threads=1
let res_scale = @rscale[resistance]
let cap_scale = @cscale[capacitance]
echo "res_scale = $&res_scale"
echo "cap_scale = $&cap_scale"
tran 5p 200n

* ---------------------------------------------------------------- figures
let tend = time[length(time) - 1]
if tend < 199.9e-9
  echo "bias bench stopped at $&tend s"
  quit 1
end

let last = length(time) - 1
let vdd_end = v(vdd)[last]
let lo_end = v(vpre_lo)[last]
let mid_end = v(vpre_mid)[last]
let hi_end = v(vpre_hi)[last]
let icp_end = i(vicp)[last]
let ilpf_end = i(vilpf)[last]
let idd_end = i(vdut)[last]

let win_lo = 0.2
let win_hi = vdd_end - 0.25

* start-up: last time either current is outside its 5% band
let icp_out = abs(i(vicp) / icp_end - 1) gt 0.05
let ilpf_out = abs(i(vilpf) / ilpf_end - 1) gt 0.05
let t_start = vecmax(time * (icp_out or ilpf_out))

echo "vpre_lo = $&lo_end"
echo "vpre_mid = $&mid_end"
echo "vpre_hi = $&hi_end"
echo "win_lo = $&win_lo"
echo "win_hi = $&win_hi"
let margin_lo = (lo_end - win_lo) * 1e3
let margin_hi = (win_hi - hi_end) * 1e3
let step = (hi_end - lo_end) * 1e3
let mid_ratio = mid_end / vdd_end
let i_icp = icp_end * 1e6
let i_ilpf = ilpf_end * 1e6
let startup = (t_start - 10n) * 1e9
let power = -idd_end * vdd_end * 1e6
echo "margin_lo_mv = $&margin_lo"
echo "margin_hi_mv = $&margin_hi"
echo "step_mv = $&step"
echo "mid_ratio = $&mid_ratio"
echo "i_icp_ua = $&i_icp"
echo "i_ilpf_ua = $&i_ilpf"
echo "startup_ns = $&startup"
echo "power_uw = $&power"

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc

.end
