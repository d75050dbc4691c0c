* Tildar vctrl parasitic capacitance bench
* =============================================================================
* vctrl_cap.sp: capacitance on vctrl from pump, ring, filter and wire
* =============================================================================

.param vhold = {(vdd - 0.05) / 2}
.param freq  = 1e9

* -----------------------------------------------------------------------------
* Supplies, bias and controls
* -----------------------------------------------------------------------------
vsup    vdd      0  {vdd}
ven     bias_en  0  {vdd}
vhigh   high     0  {vdd}
xbias   bias_en icp ilpf vpre_lo vpre_mid vpre_hi vdd 0 tildar_bias

* -----------------------------------------------------------------------------
* Each block on its own vctrl, driven by its own source
* -----------------------------------------------------------------------------
* Pump idle at code 32 with tracking on: up and dn low, so both switch pairs
* are steered to the dummy node and the output switches are off.
vcp     vc_cp   0  dc {vhold} ac 1
xcp     0 high 0 high high 0 0 0 0 0 high high icp vpre_mid vc_cp vdd 0 tildar_cp

* Ring in a middle band with vco_en high, as in the locked loop.
vvco    vc_vco  0  dc {vhold} ac 1
xvco    vc_vco high 0 0 0 high ringp ringn vdd 0 tildar_vco

* Filter in loop mode (cal_en low): R-C1 on vctrl, the preset buffer off it.
vlpf    vc_lpf  0  dc {vhold} ac 1
xlpf    vc_lpf 0 0 0 vpre_lo vpre_mid vpre_hi ilpf vdd 0 tildar_lpf

* Wire estimate of a net between blocks
vwire   vc_wire 0  dc {vhold} ac 1
cwire   vc_wire 0  {4*cwire}

.control
set num_threads=1

op
if length(v(vc_cp)) < 1
  echo "vctrl_cap bench: operating point failed"
  quit 1
end

ac lin 1 1e9 1e9
let f = frequency
let w = 2 * pi * real(f)
let c_pump = abs(imag(i(vcp))) / w
let c_ring = abs(imag(i(vvco))) / w
let c_wire = abs(imag(i(vwire))) / w

* The drawn C2 and the R-C1 branch are known elements, so their admittance
* is taken out of the filter's. At 1 GHz R-C1 adds about 0.2 fF of its own.
let rs = @r.xlpf.r1[resistance]
let cs1 = @c.xlpf.c1[capacitance]
let cs2 = @c.xlpf.c2[capacitance]
let y_rc1 = 1 / (rs + 1 / (j(w) * cs1))
let y_lpf = -i(vlpf)
let c_filter = imag(y_lpf - y_rc1) / w - cs2

let c_total = c_pump + c_ring + c_filter + c_wire

let ff = c_pump * 1e15
echo "c_pump_ff = $&ff"
let ff = c_ring * 1e15
echo "c_ring_ff = $&ff"
let ff = c_filter * 1e15
echo "c_filter_ff = $&ff"
let ff = c_wire * 1e15
echo "c_wire_ff = $&ff"
let ff = cs2 * 1e15
echo "c2_drawn_ff = $&ff"
let ff = c_total * 1e15
echo "c_vctrl_ff = $&ff"

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc
.end
