Tildar output buffer bench: tildar_outbuf into the 20 fF serializer clock
* =============================================================================
* outbuf.sp: duty, swing, power, input capacitance, coupling corner
* =============================================================================

.param fin=5e9 ring_on=0
.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd     vdd      0  {vdd}
Vbuf    vdd_buf  0  {vdd}
Vring_supply  vdd_ring  0  pwl(0 0 20p {vdd})

* ------------------------------------------------------------------------------
* Ring stand-in
* ------------------------------------------------------------------------------
* The 5 and 2.5 GHz figures use a stand-in for outn, because the ring's band
* and vctrl for an exact frequency move with every corner. It is a 0.5 V swing
* about vdd/2 with 25 ps edges behind 1 kOhm. The wave starts halfway up a
* rising edge, so the coupling capacitor holds its steady charge from t = 0.
Vring   ring  0  pwl(0                {vdd/2}
+                    12.5p            {vdd/2+0.25}
+                    {0.5/fin-12.5p}  {vdd/2+0.25}
+                    {0.5/fin+12.5p}  {vdd/2-0.25}
+                    {1/fin-12.5p}    {vdd/2-0.25}
+                    {1/fin}          {vdd/2}) r=0
Rring   ring  in  1k

* ------------------------------------------------------------------------------
* Buffer into the serializer clock input
* ------------------------------------------------------------------------------
xdut    in  clk_out  vdd_buf  0  tildar_outbuf
Cload   clk_out  0  20f
Cw_in   in       0  {4*cwire}
Cw_out  clk_out  0  {4*cwire}

* ------------------------------------------------------------------------------
* Real ring, band 0010 at the window centre
* ------------------------------------------------------------------------------
* The ring powers up stopped (vco_en low) and runs only in the last run. Its
* supply starts at zero because its stopped state does not converge at DC at
* every corner, which would void the ac run.
Vtune     vctrl        0  {(vdd-0.05)/2}
Vband3    band3        0  0
Vband2    band2        0  0
Vband1    band1        0  {vdd}
Vband0    band0        0  0
Venable   enable_src   0  pwl(0 0 200p 0 220p {ring_on*vdd})
Renable   enable_src   vco_en  1k

xring     vctrl band3 band2 band1 band0 vco_en outp outn vdd_ring 0 tildar_vco
* outp carries the first divider's input inverter in place of the whole cell,
* whose held TSPC state would stop the DC solution of the ac run.
Nload_p   outp_load  outp  vdd  vdd  pmos_slvt  l=20n nfin=4 asej='4*7.29e-16' adej='4*7.29e-16' psej='4*1.08e-7' pdej='4*1.08e-7'
Nload_n   outp_load  outp  0    0    nmos_slvt  l=20n nfin=4 asej='4*7.29e-16' adej='4*7.29e-16' psej='4*1.08e-7' pdej='4*1.08e-7'
xringbuf  outn  ring_clk  vdd  0  tildar_outbuf
Cring     ring_clk  0  20f
Cw_outp   outp      0  {4*cwire}
Cw_outn   outn      0  {4*cwire}
Cw_ring   ring_clk  0  {4*cwire}

* Small-signal copy for the input capacitance and the coupling corner
Vac     ac_in  0  dc {vdd/2} ac 1
xac     ac_in  ac_out  vdd  0  tildar_outbuf
Cac     ac_out  0  20f

.control
set num_threads=1
set complete = 1

* ==============================================================================
* Input capacitance and coupling corner
* ==============================================================================
ac dec 20 1e6 20e9
let cin = -imag(i(vac))/(2*pi*frequency)
meas ac cin_5g find cin at=5e9
let cin_ff = 1e15*cin_5g
set cin_ff = "$&cin_ff"

* corner of the high-pass from in to the gate of the self-biased inverter
let gain = mag(v(xac.bias))
meas ac gain_pass find gain at=5e9
let gain_corner = gain_pass/sqrt(2)
meas ac corner when gain=$&gain_corner rise=1
let coupling_mhz = corner/1e6
set coupling_mhz = "$&coupling_mhz"

* ==============================================================================
* 5 GHz
* ==============================================================================
tran 0.5p 12n 0 0.5p
let n = length(time)
if time[n-1] lt 11.9n
  set complete = 0
end
let half = 0.5*v(vdd)[n-1]
meas tran high_5g when v(clk_out)=$&half rise=1 td=8n
meas tran low_5g when v(clk_out)=$&half fall=1 td=high_5g
meas tran end_5g when v(clk_out)=$&half rise=16 td=8n
meas tran end_low_5g when v(clk_out)=$&half fall=16 td=high_5g
let duty_5g_pct = 100*15*(end_low_5g - end_5g + low_5g - high_5g)/(2*(end_5g - high_5g))
set duty_5g_pct = "$&duty_5g_pct"
meas tran min_5g min v(clk_out) from=8n to=12n
meas tran max_5g max v(clk_out) from=8n to=12n
let swing_5g_v = max_5g - min_5g
set swing_5g_v = "$&swing_5g_v"
set min_5g_v = "$&min_5g"
set max_5g_v = "$&max_5g"
meas tran current_5g avg i(vbuf) from=8n to=12n
let power_uw = -1e6*current_5g*v(vdd)[n-1]
set power_uw = "$&power_uw"

* ==============================================================================
* 2.5 GHz
* ==============================================================================
alterparam fin=2.5e9
reset
tran 0.5p 16n 0 0.5p
let n = length(time)
if time[n-1] lt 15.9n
  set complete = 0
end
let half = 0.5*v(vdd)[n-1]
meas tran high_2g5 when v(clk_out)=$&half rise=1 td=8n
meas tran low_2g5 when v(clk_out)=$&half fall=1 td=high_2g5
meas tran end_2g5 when v(clk_out)=$&half rise=16 td=8n
meas tran end_low_2g5 when v(clk_out)=$&half fall=16 td=high_2g5
let duty_2g5_pct = 100*15*(end_low_2g5 - end_2g5 + low_2g5 - high_2g5)/(2*(end_2g5 - high_2g5))
set duty_2g5_pct = "$&duty_2g5_pct"
meas tran min_2g5 min v(clk_out) from=8n to=16n
meas tran max_2g5 max v(clk_out) from=8n to=16n
let swing_2g5_v = max_2g5 - min_2g5
set swing_2g5_v = "$&swing_2g5_v"

* ==============================================================================
* Real ring
* ==============================================================================
* The coupling capacitor starts from the stopped ring level and needs about
* two large-signal RC (R1 times C1) to settle, so 45 ns pass before measuring.
alterparam ring_on=1
reset
tran 1p 50n 0 1p
let n = length(time)
if time[n-1] lt 49.9n
  set complete = 0
end
let half = 0.5*v(vdd)[n-1]
meas tran ring_first when v(ring_clk)=$&half rise=1 td=45n
meas tran ring_last when v(ring_clk)=$&half rise=11 td=45n
meas tran ring_fall when v(ring_clk)=$&half fall=1 td=ring_first
meas tran ring_fall_last when v(ring_clk)=$&half fall=1 td=ring_last
let ring_period = (ring_last - ring_first)/10
let ring_ghz = 1e-9/ring_period
let duty_ring_pct = 100*(ring_fall - ring_first + ring_fall_last - ring_last)/(2*ring_period)
meas tran outn_first when v(outn)=$&half rise=1 td=45n
meas tran outn_fall when v(outn)=$&half fall=1 td=outn_first
let outn_duty_pct = 100*(outn_fall - outn_first)/ring_period
set ring_ghz = "$&ring_ghz"
set duty_ring_pct = "$&duty_ring_pct"
set outn_duty_pct = "$&outn_duty_pct"

* ==============================================================================
* Figures
* ==============================================================================
if $complete eq 1
  echo "duty_5g_pct = $duty_5g_pct"
  echo "duty_2g5_pct = $duty_2g5_pct"
  echo "swing_5g_v = $swing_5g_v"
  echo "min_5g_v = $min_5g_v"
  echo "max_5g_v = $max_5g_v"
  echo "swing_2g5_v = $swing_2g5_v"
  echo "power_uw = $power_uw"
  echo "cin_ff = $cin_ff"
  echo "coupling_mhz = $coupling_mhz"
  echo "ring_ghz = $ring_ghz"
  echo "duty_ring_pct = $duty_ring_pct"
  echo "outn_duty_pct = $outn_duty_pct"
else
  echo "outbuf bench: a transient stopped short of its stop time"
end
.endc
.end
