Tildar doubler bench
* ============================================================================
* doubler.sp: doubler pulse width, skew, periods and power
* ============================================================================

.options method=trap

.param fast_period = 1600p
.param slow_period = 3200p
.param duty        = 0.49
.param edge        = 20p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The supplies ramp up from zero because the operating point at -40 C does not
* converge with the delay chain already powered.
vfast  vdd_fast 0 pwl(0 0 100p {vdd})
vslow  vdd_slow 0 pwl(0 0 100p {vdd})
vload  vdd_load 0 pwl(0 0 100p {vdd})
vgnd   vss      0 0

* ----------------------------------------------------------------------------
* Pump switch stand-in, one 2-fin inverter gate
* ----------------------------------------------------------------------------
.subckt switch_load in vdd vss
Nload_p out in vdd vdd pmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nload_n out in vss vss nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
.ends

* ----------------------------------------------------------------------------
* Doubler into the PFD, fb held low
* ----------------------------------------------------------------------------
* Nets between blocks carry the top level's wire estimate of 4 cwire.
.subckt doubler_case ref_src ref_in ref2 vdd vload vss
rref ref_src ref_in 1k
xdut ref_in ref2 vdd vss tildar_doubler
xpfd ref2 fb up upb dn dnb vload vss tildar_pfd
rfb  fb vss 1k
xload_up  up  vload vss switch_load
xload_upb upb vload vss switch_load
xload_dn  dn  vload vss switch_load
xload_dnb dnb vload vss switch_load
cwire_ref_in ref_in vss {4*cwire}
cwire_ref2   ref2   vss {4*cwire}
cwire_fb     fb     vss {4*cwire}
cwire_up     up     vss {4*cwire}
cwire_upb    upb    vss {4*cwire}
cwire_dn     dn     vss {4*cwire}
cwire_dnb    dnb    vss {4*cwire}
.ends

* ----------------------------------------------------------------------------
* References at 625 and 312.5 MHz, 49% duty
* ----------------------------------------------------------------------------
vref_fast src_fast 0 pulse(0 {vdd} 200p {edge} {edge} {duty*fast_period-edge} {fast_period})
vref_slow src_slow 0 pulse(0 {vdd} 200p {edge} {edge} {duty*slow_period-edge} {slow_period})
xfast src_fast ref_fast ref2_fast vdd_fast vdd_load vss doubler_case
xslow src_slow ref_slow ref2_slow vdd_slow vdd_load vss doubler_case

.control
set num_threads=1
let tstop = 10.2e-9
tran 0.5p 10.2n

* ----------------------------------------------------------------------------
* Run check
* ----------------------------------------------------------------------------
let last = length(time) - 1
if time[last] < tstop - 1e-12
  echo "error: transient stopped at $&time[last]"
  quit 1
end

let supply             = v(vdd_fast)[last]
let half               = supply / 2

* ----------------------------------------------------------------------------
* 625 MHz, third input period
* ----------------------------------------------------------------------------
meas tran in_rise            when v(ref_fast)=$&half rise=3
meas tran in_fall            when v(ref_fast)=$&half fall=3
meas tran in_next            when v(ref_fast)=$&half rise=4
meas tran out_rise           when v(ref2_fast)=$&half rise=1 td=$&in_rise
meas tran out_fall           when v(ref2_fast)=$&half fall=1 td=$&out_rise
meas tran out_rise_next      when v(ref2_fast)=$&half rise=1 td=$&in_fall
meas tran out_fall_next      when v(ref2_fast)=$&half fall=1 td=$&out_rise_next
meas tran out_rise_last      when v(ref2_fast)=$&half rise=1 td=$&in_next
meas tran power_avg          avg i(vfast) from=2.6n to=5.8n

let delay_rise         = out_rise - in_rise
let delay_fall         = out_rise_next - in_fall
let pulse_rise_ps      = (out_fall - out_rise) * 1e12
let pulse_fall_ps      = (out_fall_next - out_rise_next) * 1e12
let skew_ps            = (delay_rise - delay_fall) * 1e12
let period_even_ps     = (out_rise_next - out_rise) * 1e12
let period_odd_ps      = (out_rise_last - out_rise_next) * 1e12
let power_uw           = -power_avg * supply * 1e6
let delay_rise_ps      = delay_rise * 1e12

* ----------------------------------------------------------------------------
* 312.5 MHz, second input period
* ----------------------------------------------------------------------------
meas tran slow_in_rise       when v(ref_slow)=$&half rise=2
meas tran slow_in_fall       when v(ref_slow)=$&half fall=2
meas tran slow_out_rise      when v(ref2_slow)=$&half rise=1 td=$&slow_in_rise
meas tran slow_out_fall      when v(ref2_slow)=$&half fall=1 td=$&slow_out_rise
meas tran slow_out_rise_next when v(ref2_slow)=$&half rise=1 td=$&slow_in_fall
meas tran slow_out_fall_next when v(ref2_slow)=$&half fall=1 td=$&slow_out_rise_next
meas tran slow_power_avg     avg i(vslow) from=3.4n to=9.8n

let slow_pulse_rise_ps = (slow_out_fall - slow_out_rise) * 1e12
let slow_pulse_fall_ps = (slow_out_fall_next - slow_out_rise_next) * 1e12
let slow_skew_ps       = ((slow_out_rise - slow_in_rise) - (slow_out_rise_next - slow_in_fall)) * 1e12
let slow_power_uw      = -slow_power_avg * supply * 1e6

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "pulse_rise_ps = $&pulse_rise_ps"
echo "pulse_fall_ps = $&pulse_fall_ps"
echo "skew_ps = $&skew_ps"
echo "delay_ps = $&delay_rise_ps"
echo "period_even_ps = $&period_even_ps"
echo "period_odd_ps = $&period_odd_ps"
echo "power_uw = $&power_uw"
echo "slow_pulse_rise_ps = $&slow_pulse_rise_ps"
echo "slow_pulse_fall_ps = $&slow_pulse_fall_ps"
echo "slow_skew_ps = $&slow_skew_ps"
echo "slow_power_uw = $&slow_power_uw"

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc
.end
