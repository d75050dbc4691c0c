Tildar behavioural loop, 30 ps phase step at 5.0 and 2.5 GHz out
* ============================================================================
* behavioural_loop.sp: phase-step response of the behavioural loop
* ============================================================================

* ----------------------------------------------------------------------------
* Loop parameters
* ----------------------------------------------------------------------------
.param fout   = 5e9
.param fref2  = {fout/4}
.param kvco   = {fout}
.param icp    = 50u
.param v0     = 0.325
.param tstep  = 30p
.param tedge  = 10p

* The first fb edge comes 25 ps after the ring's first rising edge, which is
* a quarter cycle in. The reference leads it by tstep.
.param tlock  = {0.25/fout + 25p}
.param tref   = {tlock - tstep - tedge/2}

* ----------------------------------------------------------------------------
* Doubled reference
* ----------------------------------------------------------------------------
Vref  ref2_in 0 pulse(0 0.7 {tref} {tedge} {tedge} {0.5/fref2 - tedge} {1/fref2})
Aref  [ref2_in] [ref2] adc_mid

* ----------------------------------------------------------------------------
* PFD
* ----------------------------------------------------------------------------
Ahigh one pullup
Aup   one ref2 NULL reset up upb dff_pfd
Adn   one fb   NULL reset dn dnb dff_pfd
Areset [up dn] reset and_reset

* ----------------------------------------------------------------------------
* Charge pump and filter
* ----------------------------------------------------------------------------
Apump [up dn] [up_a dn_a] dac_rail
Bpump 0 vctrl I = {icp}*(v(up_a) - v(dn_a))

R1    vctrl n1    5k
C1    n1    0     7.2p
C2    vctrl 0     115f

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
* Only the phase deviation is integrated (in cycles), and the nominal phase
* fout*time is added in the output source. A node that counted every cycle
* would reach 1000 V, where reltol alone allows a whole cycle of error.
Bdev  0 dphase I = {kvco}*(v(vctrl) - {v0})
Cdev  dphase 0 1
Bring ring 0 V = 0.35 + 0.35*sin(2*pi*({fout}*time + v(dphase) - 0.25))
Aring [ring] [ring_d] adc_mid

* ----------------------------------------------------------------------------
* Divide by 4
* ----------------------------------------------------------------------------
* Twisted ring of two flip-flops, as in the TSPC divider. The first stage
* output is fb, 25 ps (clk_delay plus rise_delay) after the ring edge.
Adiv1 q2b ring_d NULL NULL fb q1b dff_div
Adiv2 fb  ring_d NULL NULL q2 q2b dff_div

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
Aprobe [ref2 fb] [ref2_a fb_a] dac_probe

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
* XSPICE delays default to 1 ns, so every one is set here. The PFD flip-flop
* gives 21 ps from clock to output, and a ring edge reaches the pump 47 ps
* later with the bridge and the divider.
.model adc_mid   adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model dac_rail  dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0
+                           t_rise=2p t_fall=2p)
.model dac_probe dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0
+                           t_rise=5p t_fall=5p)
.model pullup    d_pullup(load=0)
.model dff_pfd   d_dff(clk_delay=20p set_delay=10p reset_delay=15p ic=0
+                      rise_delay=1p fall_delay=1p)
.model dff_div   d_dff(clk_delay=24p set_delay=10p reset_delay=10p ic=0
+                      rise_delay=1p fall_delay=1p)
.model and_reset d_and(rise_delay=30p fall_delay=30p input_load=0)

.ic v(vctrl)={v0} v(n1)={v0} v(dphase)=0
.save v(ref2_a) v(fb_a)
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f behavioural_loop_5g0.txt behavioural_loop_2g5.txt

* Steps are held to 0.2 ps because each bridge places its edge on a time
* point. At 1 ps the 30 ps step would be quantised in 3% steps.

* 5.0 GHz out
tran 1p 200n 0 0.2p uic
let tlast = time[length(time) - 1]
if tlast > 199.9n
  let stop_ns = tlast*1e9
  echo "stop_5g0_ns = $&stop_ns"
  linearize v(ref2_a) v(fb_a)
  wrdata behavioural_loop_5g0.txt v(ref2_a) v(fb_a)
else
  echo "behavioural_loop: 5.0 GHz run stopped early"
end

* 2.5 GHz out
alterparam fout=2.5e9
reset
tran 1p 300n 0 0.2p uic
let tlast = time[length(time) - 1]
if tlast > 299.9n
  let stop_ns = tlast*1e9
  echo "stop_2g5_ns = $&stop_ns"
  linearize v(ref2_a) v(fb_a)
  wrdata behavioural_loop_2g5.txt v(ref2_a) v(fb_a)
else
  echo "behavioural_loop: 2.5 GHz run stopped early"
end

.endc
.end
