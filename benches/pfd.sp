Tildar PFD bench
* ============================================================================
* pfd.sp: PFD gain, reset pulse, skew and speed
* ============================================================================

.options method=trap

.param period      = 800p
.param fast_period = 714.3p
.param start       = 300p
.param ref_edge    = 15p
.param ref_width   = 60p
.param fb_edge     = 20p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The supplies ramp up from zero because the operating point at -40 C does not
* converge with the dynamic nodes already powered.
vsweep vdd_sweep 0 pwl(0 0 100p {vdd})
vzero  vdd_zero  0 pwl(0 0 100p {vdd})
vfast  vdd_fast  0 pwl(0 0 100p {vdd})
vload  vdd_load  0 pwl(0 0 100p {vdd})
vgnd   vss       0 0

* ----------------------------------------------------------------------------
* Pump switch stand-in, one 2-fin inverter gate
* ----------------------------------------------------------------------------
.subckt switch_load in vdd vss
Nload_p out in vdd vdd pmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nload_n out in vss vss nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
.ends

* ----------------------------------------------------------------------------
* PFD with 200 Ohm source resistors and four switch loads
* ----------------------------------------------------------------------------
* Nets between blocks carry the top level's wire estimate of 4 cwire.
.subckt pfd_case ref_src fb_src ref2 fb up dn vdd vload vss
rref ref_src ref2 200
rfb  fb_src  fb   200
xdut ref2 fb up upb dn dnb vdd vss tildar_pfd
xload_up  up  vload vss switch_load
xload_upb upb vload vss switch_load
xload_dn  dn  vload vss switch_load
xload_dnb dnb vload vss switch_load
cwire_ref2 ref2 vss {4*cwire}
cwire_fb   fb   vss {4*cwire}
cwire_up   up   vss {4*cwire}
cwire_upb  upb  vss {4*cwire}
cwire_dn   dn   vss {4*cwire}
cwire_dnb  dnb  vss {4*cwire}
.ends

* ----------------------------------------------------------------------------
* Phase sweep at 1.25 GHz, fb later than ref2 by the phase in ps
* ----------------------------------------------------------------------------
vref_m20  ref_src_m20  0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_m20   fb_src_m20   0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(-20p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
xm20  ref_src_m20 fb_src_m20 ref2_m20 fb_m20 up_m20 dn_m20 vdd_sweep vdd_load vss pfd_case

vref_m10  ref_src_m10  0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_m10   fb_src_m10   0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(-10p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
xm10  ref_src_m10 fb_src_m10 ref2_m10 fb_m10 up_m10 dn_m10 vdd_sweep vdd_load vss pfd_case

vref_m5   ref_src_m5   0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_m5    fb_src_m5    0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(-5p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
xm5   ref_src_m5 fb_src_m5 ref2_m5 fb_m5 up_m5 dn_m5 vdd_sweep vdd_load vss pfd_case

vref_m2   ref_src_m2   0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_m2    fb_src_m2    0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(-2p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
xm2   ref_src_m2 fb_src_m2 ref2_m2 fb_m2 up_m2 dn_m2 vdd_sweep vdd_load vss pfd_case

vref_p0   ref_src_p0   0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_p0    fb_src_p0    0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(0p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
xp0   ref_src_p0 fb_src_p0 ref2_p0 fb_p0 up_p0 dn_p0 vdd_zero  vdd_load vss pfd_case

vref_p2   ref_src_p2   0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_p2    fb_src_p2    0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(2p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
xp2   ref_src_p2 fb_src_p2 ref2_p2 fb_p2 up_p2 dn_p2 vdd_sweep vdd_load vss pfd_case

vref_p5   ref_src_p5   0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_p5    fb_src_p5    0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(5p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
xp5   ref_src_p5 fb_src_p5 ref2_p5 fb_p5 up_p5 dn_p5 vdd_sweep vdd_load vss pfd_case

vref_p10  ref_src_p10  0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_p10   fb_src_p10   0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(10p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
xp10  ref_src_p10 fb_src_p10 ref2_p10 fb_p10 up_p10 dn_p10 vdd_sweep vdd_load vss pfd_case

vref_p20  ref_src_p20  0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_p20   fb_src_p20   0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(20p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
xp20  ref_src_p20 fb_src_p20 ref2_p20 fb_p20 up_p20 dn_p20 vdd_sweep vdd_load vss pfd_case

* ----------------------------------------------------------------------------
* 1.4 GHz with 50 ps of phase error, both signs
* ----------------------------------------------------------------------------
vref_lead ref_src_lead 0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {fast_period})
vfb_lead  fb_src_lead  0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(50p)} {fb_edge} {fb_edge} {fast_period/2-fb_edge} {fast_period})
xlead ref_src_lead fb_src_lead ref2_lead fb_lead up_lead dn_lead vdd_fast  vdd_load vss pfd_case

vref_lag  ref_src_lag  0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {fast_period})
vfb_lag   fb_src_lag   0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(-50p)} {fb_edge} {fb_edge} {fast_period/2-fb_edge} {fast_period})
xlag  ref_src_lag fb_src_lag ref2_lag fb_lag up_lag dn_lag vdd_fast  vdd_load vss pfd_case

.control
set num_threads=1
let tstop = 6.2e-9
tran 0.5p 6.2n

* ----------------------------------------------------------------------------
* Run check
* ----------------------------------------------------------------------------
let last = length(time) - 1
if time[last] < tstop - 1e-12
  echo "error: transient stopped at $&time[last]"
  quit 1
end
let supply = v(vdd_zero)[last]
let half = supply / 2

* ----------------------------------------------------------------------------
* Phase sweep, fifth cycle
* ----------------------------------------------------------------------------
* Every pulse of the cycle lies between 3.45 ns and the next ref2 edge.
foreach case m20 m10 m5 m2 p0 p2 p5 p10 p20
  meas tran up_rise_$case when v(up_$case)=$&half rise=1 td=3.45n
  meas tran up_fall_$case when v(up_$case)=$&half fall=1 td=3.45n
  meas tran dn_rise_$case when v(dn_$case)=$&half rise=1 td=3.45n
  meas tran dn_fall_$case when v(dn_$case)=$&half fall=1 td=3.45n
  let net_$case = ((up_fall_$case - up_rise_$case) - (dn_fall_$case - dn_rise_$case)) * 1e12
end

let small_slope = (net_p2 - net_m2) / 4
let large_slope = (net_p20 - net_m20) / 40
let dz_slope_ratio = small_slope / large_slope
let monotonic = 1
if net_m10 le net_m20
  let monotonic = 0
end
if net_m5 le net_m10
  let monotonic = 0
end
if net_m2 le net_m5
  let monotonic = 0
end
if net_p0 le net_m2
  let monotonic = 0
end
if net_p2 le net_p0
  let monotonic = 0
end
if net_p5 le net_p2
  let monotonic = 0
end
if net_p10 le net_p5
  let monotonic = 0
end
if net_p20 le net_p10
  let monotonic = 0
end

* ----------------------------------------------------------------------------
* Reset pulse, pair alignment and power at zero phase
* ----------------------------------------------------------------------------
let up_width = (up_fall_p0 - up_rise_p0) * 1e12
let dn_width = (dn_fall_p0 - dn_rise_p0) * 1e12
let reset_ps = up_width
if dn_width lt up_width
  let reset_ps = dn_width
end
let zero_offset_ps = up_width - dn_width

meas tran upb_fall when v(xp0.upb)=$&half fall=1 td=3.45n
meas tran upb_rise when v(xp0.upb)=$&half rise=1 td=3.45n
meas tran dnb_fall when v(xp0.dnb)=$&half fall=1 td=3.45n
meas tran dnb_rise when v(xp0.dnb)=$&half rise=1 td=3.45n
let pair_skew = vector(4)
let pair_skew[0] = abs(upb_fall - up_rise_p0)
let pair_skew[1] = abs(upb_rise - up_fall_p0)
let pair_skew[2] = abs(dnb_fall - dn_rise_p0)
let pair_skew[3] = abs(dnb_rise - dn_fall_p0)
let up_dn_skew_ps = vecmax(pair_skew) * 1e12

meas tran power_avg avg i(vzero) from=3.45n to=5.05n
let power_uw = -power_avg * supply * 1e6

* ----------------------------------------------------------------------------
* Clock to output, 20 ps of phase error
* ----------------------------------------------------------------------------
meas tran ref_edge_p20 when v(ref2_p20)=$&half rise=1 td=3.45n
meas tran fb_edge_m20  when v(fb_m20)=$&half rise=1 td=3.45n
let clk_to_up_ps = (up_rise_p20 - ref_edge_p20) * 1e12
let clk_to_dn_ps = (dn_rise_m20 - fb_edge_m20) * 1e12

* ----------------------------------------------------------------------------
* 1.4 GHz, four cycles of each sign
* ----------------------------------------------------------------------------
* A cycle passes when both outputs pulse within 150 ps of its window start and
* the net width is 50 ps of the right sign, within 15 ps.
let fmax_ok = 1
let window = 3.1e-9
foreach cycle 1 2 3 4
  meas tran lead_up_rise_$cycle when v(up_lead)=$&half rise=1 td=$&window
  meas tran lead_up_fall_$cycle when v(up_lead)=$&half fall=1 td=$&window
  meas tran lead_dn_rise_$cycle when v(dn_lead)=$&half rise=1 td=$&window
  meas tran lead_dn_fall_$cycle when v(dn_lead)=$&half fall=1 td=$&window
  meas tran lag_up_rise_$cycle when v(up_lag)=$&half rise=1 td=$&window
  meas tran lag_up_fall_$cycle when v(up_lag)=$&half fall=1 td=$&window
  meas tran lag_dn_rise_$cycle when v(dn_lag)=$&half rise=1 td=$&window
  meas tran lag_dn_fall_$cycle when v(dn_lag)=$&half fall=1 td=$&window
  let lead_net = ((lead_up_fall_$cycle - lead_up_rise_$cycle) - (lead_dn_fall_$cycle - lead_dn_rise_$cycle)) * 1e12
  let lag_net = ((lag_up_fall_$cycle - lag_up_rise_$cycle) - (lag_dn_fall_$cycle - lag_dn_rise_$cycle)) * 1e12
  let latest = vector(4)
  let latest[0] = lead_up_rise_$cycle - window
  let latest[1] = lead_dn_rise_$cycle - window
  let latest[2] = lag_up_rise_$cycle - window
  let latest[3] = lag_dn_rise_$cycle - window
  if vecmax(latest) gt 150e-12
    let fmax_ok = 0
  end
  if abs(lead_net - 50) gt 15
    let fmax_ok = 0
  end
  if abs(lag_net + 50) gt 15
    let fmax_ok = 0
  end
  let window = window + 714.3e-12
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "reset_ps = $&reset_ps"
echo "zero_offset_ps = $&zero_offset_ps"
echo "dz_slope_ratio = $&dz_slope_ratio"
echo "monotonic = $&monotonic"
echo "net_m20_ps = $&net_m20"
echo "net_m10_ps = $&net_m10"
echo "net_m5_ps = $&net_m5"
echo "net_m2_ps = $&net_m2"
echo "net_p0_ps = $&net_p0"
echo "net_p2_ps = $&net_p2"
echo "net_p5_ps = $&net_p5"
echo "net_p10_ps = $&net_p10"
echo "net_p20_ps = $&net_p20"
echo "up_dn_skew_ps = $&up_dn_skew_ps"
echo "clk_to_up_ps = $&clk_to_up_ps"
echo "clk_to_dn_ps = $&clk_to_dn_ps"
echo "fmax_ok = $&fmax_ok"
echo "power_uw = $&power_uw"
.endc
.end
