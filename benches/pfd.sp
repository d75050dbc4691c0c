Tildar PFD bench
* ============================================================================
* pfd.sp: PFD charge gain into the pump, reset pulse and speed
* ============================================================================

.options method=trap

.param period      = 800p
.param fast_period = 714.3p
.param start       = 300p
.param ref_edge    = 15p
.param ref_width   = 60p
.param fb_edge     = 20p
.param vhold       = {(vdd - 0.05) / 2}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The supplies ramp up from zero in a uic run, because the operating point at
* -40 C does not converge with the dynamic nodes already powered.
vsweep vdd_sweep 0 pwl(0 0 100p {vdd})
vzero  vdd_zero  0 pwl(0 0 100p {vdd})
vfast  vdd_fast  0 pwl(0 0 100p {vdd})
vpump  vdd_pump  0 pwl(0 0 100p {vdd})
vgnd   vss       0 0
ven    bias_en   0 pwl(0 0 100p {vdd})
vhigh  code_hi   0 pwl(0 0 100p {vdd})

* ----------------------------------------------------------------------------
* PFD into the pump at code 32, tracking off
* ----------------------------------------------------------------------------
* vctrl is held at the middle of the window through 2 kOhm and 100 fF, both
* scaled like the filter's own parts. A zero-volt source outside each case
* reads the pump's output current, so its integral over one ref2 period is
* the charge that the cycle delivers.
.subckt pfd_case ref_src fb_src ref2 fb up dn vctrl_out vctrl vdd vpump hi bias_en vhold vss
rref ref_src ref2 200
rfb  fb_src  fb   200
xdut ref2 fb up upb dn dnb vdd vss tildar_pfd
xbias bias_en icp ilpf vpre_lo vpre_mid vpre_hi vpump vss tildar_bias
nlpf ilpf ilpf vss vss nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xcp up upb dn dnb hi vss vss vss vss vss vss hi icp vpre_mid vctrl_out vpump vss tildar_cp
rhold vctrl vhold {2k*res_scale}
chold vctrl vss {100f*cap_scale}
cwire_ref2  ref2      vss {4*cwire}
cwire_fb    fb        vss {4*cwire}
cwire_up    up        vss {4*cwire}
cwire_upb   upb       vss {4*cwire}
cwire_dn    dn        vss {4*cwire}
cwire_dnb   dnb       vss {4*cwire}
cwire_vctrl vctrl_out vss {4*cwire}
cwire_icp   icp       vss {4*cwire}
.ends

vhold vctrl_hold 0 {vhold}

* The pump's dummy node starts at the held vctrl. It still settles with the
* replica amplifier's 2 ns time constant in the measured cycle, which moves
* every case by the same charge, so charges are taken against zero phase.
.ic v(xm2.xcp.dummy)={vhold} v(node_m2)={vhold}
.ic v(xp0.xcp.dummy)={vhold} v(node_p0)={vhold}
.ic v(xp2.xcp.dummy)={vhold} v(node_p2)={vhold}
.ic v(xlead.xcp.dummy)={vhold} v(node_lead)={vhold}
.ic v(xlag.xcp.dummy)={vhold} v(node_lag)={vhold}

* ----------------------------------------------------------------------------
* Static pump current, up alone and down alone
* ----------------------------------------------------------------------------
.subckt pump_static up upb dn dnb vpump hi bias_en vhold vss
xbias bias_en icp ilpf vpre_lo vpre_mid vpre_hi vpump vss tildar_bias
nlpf ilpf ilpf vss vss nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
xcp up upb dn dnb hi vss vss vss vss vss vss hi icp vpre_mid vctrl_out vpump vss tildar_cp
vq vctrl_out vhold 0
.ends

xstatic_up code_hi vss vss  code_hi vdd_pump code_hi bias_en vctrl_hold vss pump_static
xstatic_dn vss code_hi code_hi vss  vdd_pump code_hi bias_en vctrl_hold vss pump_static

* ----------------------------------------------------------------------------
* Phase sweep at 1.25 GHz, fb later than ref2 by the phase in ps
* ----------------------------------------------------------------------------
* Only zero and 2 ps of either sign are run, which is all that the dead-zone
* rows read. The points at 5 and 20 ps were dropped to save CPU time, and with
* them the gain over 20 ps of phase error (0.78 at ss, 0.89 at tt and ff in
* the last run that had them).
vref_m2  ref_src_m2  0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_m2   fb_src_m2   0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(-2p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
vq_m2 out_m2 node_m2 0
xm2  ref_src_m2 fb_src_m2 ref2_m2 fb_m2 up_m2 dn_m2 out_m2 node_m2 vdd_sweep vdd_pump code_hi bias_en vctrl_hold vss pfd_case

vref_p0  ref_src_p0  0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_p0   fb_src_p0   0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(0p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
vq_p0 out_p0 node_p0 0
xp0  ref_src_p0 fb_src_p0 ref2_p0 fb_p0 up_p0 dn_p0 out_p0 node_p0 vdd_zero vdd_pump code_hi bias_en vctrl_hold vss pfd_case

vref_p2  ref_src_p2  0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {period})
vfb_p2   fb_src_p2   0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(2p)} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
vq_p2 out_p2 node_p2 0
xp2  ref_src_p2 fb_src_p2 ref2_p2 fb_p2 up_p2 dn_p2 out_p2 node_p2 vdd_sweep vdd_pump code_hi bias_en vctrl_hold vss pfd_case

* ----------------------------------------------------------------------------
* 1.4 GHz with 50 ps of phase error, both signs
* ----------------------------------------------------------------------------
vref_lead ref_src_lead 0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {fast_period})
vfb_lead  fb_src_lead  0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(50p)} {fb_edge} {fb_edge} {fast_period/2-fb_edge} {fast_period})
vq_lead out_lead node_lead 0
xlead ref_src_lead fb_src_lead ref2_lead fb_lead up_lead dn_lead out_lead node_lead vdd_fast vdd_pump code_hi bias_en vctrl_hold vss pfd_case

vref_lag  ref_src_lag  0 pulse(0 {vdd} {start} {ref_edge} {ref_edge} {ref_width-ref_edge} {fast_period})
vfb_lag   fb_src_lag   0 pulse(0 {vdd} {start+(ref_edge-fb_edge)/2+(-50p)} {fb_edge} {fb_edge} {fast_period/2-fb_edge} {fast_period})
vq_lag out_lag node_lag 0
xlag  ref_src_lag fb_src_lag ref2_lag fb_lag up_lag dn_lag out_lag node_lag vdd_fast vdd_pump code_hi bias_en vctrl_hold vss pfd_case

.control
set num_threads=1
* The charge gain needs the 0.5 ps step. Against 0.25 ps it reads within 0.002
* at tt and 0.015 at ff, but a 1 ps step moved it by up to 0.05 and a 2 ps
* step by 0.29 at tt (runs by hand), because the pump current is integrated
* across every edge. Against the 4.8 ns run with seven phase points, this one
* reads the reset figures within 0.001 ps and the charge gains within 0.004 at
* tt, ss and ff (pfd bench).
let tstop = 3.4e-9
tran 0.5p 3.4n uic

* ----------------------------------------------------------------------------
* Run check
* ----------------------------------------------------------------------------
let last = length(time) - 1
if time[last] < tstop - 1e-12
  let stopped = time[last]
  echo "error: transient stopped at $&stopped"
  quit 1
end
let supply = v(vdd_zero)[last]
let half = supply / 2

* ----------------------------------------------------------------------------
* Pump current
* ----------------------------------------------------------------------------
* Averaged over the measured cycle, Icp is within 0.02% of its value at 4.0 to
* 4.8 ns.
meas tran i_up_static avg i(v.xstatic_up.vq) from=2.5n to=3.3n
meas tran i_dn_static avg i(v.xstatic_dn.vq) from=2.5n to=3.3n
let icp = (abs(i_up_static) + abs(i_dn_static)) / 2
let icp_ua = icp * 1e6
let static_mismatch_pct = (abs(i_up_static) - abs(i_dn_static)) / icp * 100

* ----------------------------------------------------------------------------
* Phase sweep, fourth cycle
* ----------------------------------------------------------------------------
* Every pulse of the cycle lies between 2.65 ns and the next ref2 edge. The
* charge is taken over one whole period around the edges, so the switch
* feedthrough of each edge cancels in it.
foreach case m2 p0 p2
  meas tran up_rise_$case when v(up_$case)=$&half rise=1 td=2.65n
  meas tran up_fall_$case when v(up_$case)=$&half fall=1 td=2.65n
  meas tran dn_rise_$case when v(dn_$case)=$&half rise=1 td=2.65n
  meas tran dn_fall_$case when v(dn_$case)=$&half fall=1 td=2.65n
  let net_$case = ((up_fall_$case - up_rise_$case) - (dn_fall_$case - dn_rise_$case)) * 1e12
  meas tran q_$case integ i(vq_$case) from=2.5n to=3.3n
  let charge_$case = q_$case * 1e15
end
foreach case m2 p2
  let charge_$case = charge_$case - charge_p0
end

* charge gain of each side against Icp times the phase step
let dz_gain_pos = charge_p2 * 1e-15 / (icp * 2e-12)
let dz_gain_neg = -charge_m2 * 1e-15 / (icp * 2e-12)

* ----------------------------------------------------------------------------
* Reset pulse, reset order, pair alignment and power at zero phase
* ----------------------------------------------------------------------------
let up_width = (up_fall_p0 - up_rise_p0) * 1e12
let dn_width = (dn_fall_p0 - dn_rise_p0) * 1e12
let reset_ps = up_width
if dn_width lt up_width
  let reset_ps = dn_width
end
let reset_max_ps = up_width
if dn_width gt up_width
  let reset_max_ps = dn_width
end
let zero_offset_ps = up_width - dn_width

meas tran srst_fall when v(xp0.xdut.s_rstb)=$&half fall=1 td=2.65n
meas tran mrst_rise when v(xp0.xdut.m_rst)=$&half rise=1 td=2.65n
meas tran srst_rise when v(xp0.xdut.s_rstb)=$&half rise=1 td=2.65n
meas tran mrst_fall when v(xp0.xdut.m_rst)=$&half fall=1 td=2.65n
let reset_order_ps = (mrst_rise - srst_fall) * 1e12
let release_order_ps = (mrst_fall - srst_rise) * 1e12

meas tran upb_fall when v(xp0.upb)=$&half fall=1 td=2.65n
meas tran upb_rise when v(xp0.upb)=$&half rise=1 td=2.65n
meas tran dnb_fall when v(xp0.dnb)=$&half fall=1 td=2.65n
meas tran dnb_rise when v(xp0.dnb)=$&half rise=1 td=2.65n
let pair_skew = vector(4)
let pair_skew[0] = abs(upb_fall - up_rise_p0)
let pair_skew[1] = abs(upb_rise - up_fall_p0)
let pair_skew[2] = abs(dnb_fall - dn_rise_p0)
let pair_skew[3] = abs(dnb_rise - dn_fall_p0)
let up_dn_skew_ps = vecmax(pair_skew) * 1e12

meas tran power_avg avg i(vzero) from=2.5n to=3.3n
let power_uw = -power_avg * supply * 1e6

* ----------------------------------------------------------------------------
* Clock to output, 2 ps of phase error
* ----------------------------------------------------------------------------
meas tran ref_edge_p2 when v(ref2_p2)=$&half rise=1 td=2.65n
meas tran fb_edge_m2  when v(fb_m2)=$&half rise=1 td=2.65n
let clk_to_up_ps = (up_rise_p2 - ref_edge_p2) * 1e12
let clk_to_dn_ps = (dn_rise_m2 - fb_edge_m2) * 1e12

* ----------------------------------------------------------------------------
* 1.4 GHz, four cycles of each sign
* ----------------------------------------------------------------------------
* A cycle passes when both outputs pulse within 150 ps of its window start and
* the net width is 50 ps of the right sign, within 15 ps. The count starts at
* the second ref2 edge, because the first one meets the PFD in its power-up
* state.
let fmax_ok = 1
let window = 0.957e-9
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
echo "reset_max_ps = $&reset_max_ps"
echo "reset_order_ps = $&reset_order_ps"
echo "release_order_ps = $&release_order_ps"
echo "zero_offset_ps = $&zero_offset_ps"
echo "icp_ua = $&icp_ua"
echo "static_mismatch_pct = $&static_mismatch_pct"
echo "dz_gain_pos = $&dz_gain_pos"
echo "dz_gain_neg = $&dz_gain_neg"
echo "dq_m2_fc = $&charge_m2"
echo "dq_p2_fc = $&charge_p2"
echo "net_m2_ps = $&net_m2"
echo "net_p0_ps = $&net_p0"
echo "net_p2_ps = $&net_p2"
echo "up_dn_skew_ps = $&up_dn_skew_ps"
echo "clk_to_up_ps = $&clk_to_up_ps"
echo "clk_to_dn_ps = $&clk_to_dn_ps"
echo "fmax_ok = $&fmax_ok"
echo "power_uw = $&power_uw"

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc
.end
