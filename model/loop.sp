* =============================================================================
* loop.sp: behavioural Tildar loop from ref_a to fb
* =============================================================================
* Included by the top decks after params.inc, which tildar.model writes from
* a fit at one corner. The top deck drives ref_a and run_a and the control
* nodes (band3_a .. band0_a, trim5_a .. trim0_a, track_a, cp_a, cal_a,
* sel1_a, sel0_a, vco_a, slow_a), all 0 to 1 V.

.param code_full  = 32
.param headroom   = 0.1
.param swing      = 1.0
.param fine_step  = 0.05e-12
.param one        = 1e-12

* ---------------------------------------------------------------- reference
* run_a low stops the reference and holds ref_in low
aref      [ref_a run_a] [ref_raw run] adc_ideal
aref_gate [ref_raw run] ref_in and_fast

* ---------------------------------------------------------------- doubler
* ref2 = ref_in xor (ref_in delayed by the pulse width)
adouble_delay ref_in ref_delayed pulse_delay
adouble       [ref_in ref_delayed] ref2 xor_doubler

* ---------------------------------------------------------------- PFD
* pfd_on low keeps both flops from setting (a dead PFD). While cp_en is low
* the pump gives no current, so the flops are held too: their pulses would
* only cost time points.
vpfd_on  pfd_on_a 0 {pfd_on}
apfd_on  [pfd_on_a cp_a] [pfd_on cp_on] adc_ideal
apfd_run [pfd_on cp_on] pfd_run and_fast
aup      pfd_run ref2 NULL pfd_reset up upb dff_up
adn      pfd_run fb   NULL pfd_reset dn dnb dff_dn
areset   [up dn] pfd_reset and_fast

* ---------------------------------------------------------------- pump
* dac_bridge sets no breakpoint at the end of its ramp, so a coarse step
* would cut the corner and miscount the charge. A 3 ps RC keeps the charge
* of each pulse and lets the step control follow the edges.
apump [up dn] [up_r dn_r] dac_pump
rup   up_r up_a 1k
cup   up_a 0 3f
rdn   dn_r dn_a 1k
cdn   dn_a 0 3f

* age of each pulse in ps, held at 0 while the pulse is low
bage_up 0 age_up I = v(up_a) - (1 - v(up_a)) * v(age_up)
cage_up age_up 0 1p
bage_dn 0 age_dn I = v(dn_a) - (1 - v(dn_a)) * v(age_dn)
cage_dn age_dn 0 1p

* DC current of each branch at code 32 in uA, tracking branch on with
* track_en: without tracking quadratic in vctrl about the middle preset, with
* it the swept points joined by straight lines
bpx   px 0 V = min(max(v(vctrl), {pump_v_low}), {pump_v_high}) - {pump_v_middle}
bpv   pv 0 V = min(max(v(vctrl), {pump_v_low}), {pump_v_high})
btrk  trk 0 V = {track_on} * v(track_a)
buptrk uptrk 0 V = pwl(v(pv),
+   {pump_v1}, {up_track1}, {pump_v2}, {up_track2}, {pump_v3}, {up_track3}, {pump_v4}, {up_track4},
+   {pump_v5}, {up_track5}, {pump_v6}, {up_track6}, {pump_v7}, {up_track7}, {pump_v8}, {up_track8},
+   {pump_v9}, {up_track9}, {pump_v10}, {up_track10}, {pump_v11}, {up_track11}, {pump_v12}, {up_track12})
bdntrk dntrk 0 V = pwl(v(pv),
+   {pump_v1}, {dn_track1}, {pump_v2}, {dn_track2}, {pump_v3}, {dn_track3}, {pump_v4}, {dn_track4},
+   {pump_v5}, {dn_track5}, {pump_v6}, {dn_track6}, {pump_v7}, {dn_track7}, {pump_v8}, {dn_track8},
+   {pump_v9}, {dn_track9}, {pump_v10}, {dn_track10}, {pump_v11}, {dn_track11}, {pump_v12}, {dn_track12})
bupdc updc 0 V = (1 - v(trk)) * ({up_off0} + v(px) * ({up_off1} + v(px) * {up_off2}))
+              + v(trk) * v(uptrk)
bdndc dndc 0 V = (1 - v(trk)) * ({dn_off0} + v(px) * ({dn_off1} + v(px) * {dn_off2}))
+              + v(trk) * v(dntrk)

* share of the DC current against the pulse's age: up to the reset width the
* share that gives the slice's net charge at zero error, then the fitted shape
bupsh upsh 0 V = pwl(v(age_up), 0, {zero_up}, {reset_ps}, {zero_up},
+   {up_age1}, {up1}, {up_age2}, {up2}, {up_age3}, {up3}, {up_age4}, {up4},
+   {up_age5}, {up5}, {up_age6}, {up6}, {up_age7}, {up7}, {up_age8}, {up8},
+   {up_age9}, {up9}, {up_age10}, {up10}, 1000, {up10})
bdnsh dnsh 0 V = pwl(v(age_dn), 0, {zero_dn}, {reset_ps}, {zero_dn},
+   {dn_age1}, {dn1}, {dn_age2}, {dn2}, {dn_age3}, {dn3}, {dn_age4}, {dn4},
+   {dn_age5}, {dn5}, {dn_age6}, {dn6}, {dn_age7}, {dn7}, {dn_age8}, {dn8},
+   {dn_age9}, {dn9}, {dn_age10}, {dn10}, 1000, {dn10})

* The output devices leave saturation within about 0.1 V of either rail, so
* each branch fades to zero there and vctrl stays inside the supply.
bcode code 0 V = 32*v(trim5_a) + 16*v(trim4_a) + 8*v(trim3_a) + 4*v(trim2_a)
+              + 2*v(trim1_a) + v(trim0_a)
bpump 0 vctrl I = 1e-6 * {pump_on} * v(cp_a) * v(code) / {code_full}
+   * (v(up_a) * min(max(({vdd} - v(vctrl)) / {headroom}, 0), 1) * v(upsh) * v(updc)
+    - v(dn_a) * min(max(v(vctrl) / {headroom}, 0), 1) * v(dnsh) * v(dndc))

* ---------------------------------------------------------------- filter
* cal_en high parks R-C1 at the selected preset and lets the preset buffer
* drive vctrl. Braces in a B-source expression are replaced name by name and
* not evaluated, so each holds one parameter.
bpreset preset 0 V = {preset_middle} + v(sel0_a) * ({preset_low} - {preset_middle})
+                  + v(sel1_a) * ({preset_high} - {preset_middle})
c2     vctrl 0 {c2}
c1     c1 0 {c1}
bloop  vctrl c1 I = (v(vctrl) - v(c1)) * (1 - v(cal_a)) / {r}
bpark  c1 0 I = (v(c1) - (v(preset) - {preset_middle} + {park})) * v(cal_a) / {r_park}
bdrive vctrl 0 I = (v(vctrl) - v(preset)) * v(cal_a) / {r_drive}

* ---------------------------------------------------------------- tuning path
* The ring follows vctrl through the fitted pole of its head. The fitted
* delay is carried as a second pole of the same time constant, whose phase at
* the crossover is within 0.01 degree of the delay's, to keep a delay line
* and its breakpoints out of the transient.
gtune   0 tune_a vctrl 0 1
rtune   tune_a 0 1
ctune   tune_a 0 {tune_tau}
gdelay  0 tune tune_a 0 1
rdelay  tune 0 1
cdelay  tune 0 {tune_delay}

* ---------------------------------------------------------------- ring
* period = (a(x) + band * b(x)) * (scale + slope * x), a and b quadratic in
* x = tune - v_middle, scale and slope of each band from the lock-band runs
Nosc tune band3_a band2_a band1_a band0_a vco_a slow_a ring osc
.model osc tildar_osc f_nominal={8*f_ref} v_middle={v_middle}
+ v_low={v_low} v_high={v_high}
+ period_a0={period_a0} period_a1={period_a1} period_a2={period_a2}
+ period_b0={period_b0} period_b1={period_b1} period_b2={period_b2}
+ scale0={scale0} scale1={scale1} scale2={scale2} scale3={scale3}
+ scale4={scale4} scale5={scale5} scale6={scale6} scale7={scale7}
+ scale8={scale8} scale9={scale9} scale10={scale10} scale11={scale11}
+ scale12={scale12} scale13={scale13} scale14={scale14} scale15={scale15}
+ slope0={slope0} slope1={slope1} slope2={slope2} slope3={slope3}
+ slope4={slope4} slope5={slope5} slope6={slope6} slope7={slope7}
+ slope8={slope8} slope9={slope9} slope10={slope10} slope11={slope11}
+ slope12={slope12} slope13={slope13} slope14={slope14} slope15={slope15}
+ relative_gain={relative_gain} f_cap={f_cap}
+ start_tau={start_tau} dead={ring_dead}
+ swing={swing} fine_step={fine_step} aim={aim} phase0=0.75
aring [ring] [ring_d] adc_ring

* ---------------------------------------------------------------- dividers
* Twisted rings. As in the transistor divider, fb16 toggles first, so
* (fb16, fbq1) steps 00 10 11 01.
adiv_a fb_half_b ring_d NULL NULL fb fb_b dff_divider
adiv_b fb ring_d NULL NULL fb_half fb_half_b dff_divider
adiv_c fb16 fb NULL NULL fbq1 fbq1_b dff_fbq1
adiv_d fbq1_b fb NULL NULL fb16 fb16_b dff_fb16
astage fb16 fb16_clock stage_delay

* ---------------------------------------------------------------- code models
* Every XSPICE delay is set, because they default to 1 ns.
.model adc_ideal adc_bridge(in_low=0.5 in_high=0.5 rise_delay={one} fall_delay={one})
.model adc_ring adc_bridge(in_low={swing/2} in_high={swing/2} rise_delay={one}
+ fall_delay={one})
.model dac_pump dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 t_rise=1p t_fall=1p)
.model dac_control dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 t_rise=10p
+ t_fall=10p)
.model pullup d_pullup(load=0)
.model pulldown d_pulldown(load=0)
.model and_fast d_and(rise_delay={one} fall_delay={one} input_load=0)
.model pulse_delay d_buffer(rise_delay={d_pulse} fall_delay={d_pulse} input_load=0)
.model xor_doubler d_xor(rise_delay={d_doubler} fall_delay={d_doubler} input_load=0)
.model stage_delay d_buffer(rise_delay={d_stage} fall_delay={d_stage} input_load=0)
.model dff_up d_dff(clk_delay={d_up_clock} set_delay={one} reset_delay={d_up_reset} ic=0
+ rise_delay={one} fall_delay={one})
.model dff_dn d_dff(clk_delay={d_dn_clock} set_delay={one} reset_delay={d_dn_reset} ic=0
+ rise_delay={one} fall_delay={one})
.model dff_divider d_dff(clk_delay={d_divider} set_delay={one} reset_delay={one} ic=0
+ rise_delay={one} fall_delay={one})
.model dff_fb16 d_dff(clk_delay={one} set_delay={one} reset_delay={one} ic=0
+ rise_delay={d_fb16_rise} fall_delay={d_fb16_fall})
.model dff_fbq1 d_dff(clk_delay={one} set_delay={one} reset_delay={one} ic=0
+ rise_delay={d_fbq1_rise} fall_delay={d_fbq1_fall})
.model dff_fast d_dff(clk_delay={one} set_delay={one} reset_delay={one} ic=0
+ rise_delay={one} fall_delay={one})
