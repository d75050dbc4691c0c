* Tildar charge pump bench
* =============================================================================
* pump.sp: tildar_cp currents, trim, tracking, power and charge
* =============================================================================

.options method=trap
.param vcentre = {(vdd - 0.05) / 2}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vpump   vdd_cp    0  {vdd}
vrest   vdd_rest  0  {vdd}
ven     bias_en   0  {vdd}
xbias   bias_en icp ilpf vpre_lo vpre_mid vpre_hi vdd_rest 0 tildar_bias
Nlpf    ilpf ilpf 0 0 nmos_slvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'

* -----------------------------------------------------------------------------
* PFD-side drivers
* -----------------------------------------------------------------------------
.subckt driver in out vdd vss
Np  out in vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nn  out in vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
.ends

* Each source carries the inverted level of its pin. In the transient up
* and dn pulse together for 30 ps every 800 ps, as the PFD does at lock.
vup     up_in   0  dc 0 pulse({vdd} 0 100p 10p 10p 30p 800p)
vupb    upb_in  0  dc 0 pulse(0 {vdd} 100p 10p 10p 30p 800p)
vdn     dn_in   0  dc 0 pulse({vdd} 0 100p 10p 10p 30p 800p)
vdnb    dnb_in  0  dc 0 pulse(0 {vdd} 100p 10p 10p 30p 800p)
xdup    up_in   up   vdd_rest 0 driver
xdupb   upb_in  upb  vdd_rest 0 driver
xddn    dn_in   dn   vdd_rest 0 driver
xddnb   dnb_in  dnb  vdd_rest 0 driver

* -----------------------------------------------------------------------------
* Static controls
* -----------------------------------------------------------------------------
vtrim5  trim5     0  dc 0
vtrim4  trim4     0  dc 0
vtrim3  trim3     0  dc 0
vtrim2  trim2     0  dc 0
vtrim1  trim1     0  dc 0
vtrim0  trim0     0  dc 0
vtrack  track_en  0  dc 0
vcpen   cp_en     0  dc {vdd}

* Each analysis first sets vflag to its own number. A failed analysis
* leaves the previous plot current, and the mismatch flags it.
vflag   flag      0  dc 0
rflag   flag      0  1k

* -----------------------------------------------------------------------------
* Pump and vctrl instrument
* -----------------------------------------------------------------------------
xdut    up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en icp vpre_mid vctrl vdd_cp 0 tildar_cp

* The source measures the output current. For the transient its resistor
* is raised to 1 TOhm, so vctrl floats on the 115 fF loop capacitor.
vmeas   vforce  0      dc {vcentre} ac 0
rmeas   vctrl   vforce 1m
cloop   vctrl   0      1e-18
.ic v(vctrl)={vcentre}

.control
set num_threads=1

* tuning window, 21 points
let supply = @vpump[dc]
let vbot   = 0.2
let vtop   = supply - 0.25
let vmid   = (supply - 0.05) / 2
let vstep  = (vtop - vbot) / 20
let window = vtop - vbot

* -----------------------------------------------------------------------------
* Tracking off, code 16
* -----------------------------------------------------------------------------
alter vtrim4 dc = $&supply

alter vup  dc = 0
alter vupb dc = $&supply
alter vdn  dc = $&supply
alter vdnb dc = 0
alter vflag dc = 1
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 1) > 0.01 | length(v(flag)) < 21
  set short
end

alter vup  dc = $&supply
alter vupb dc = 0
alter vdn  dc = 0
alter vdnb dc = $&supply
alter vflag dc = 2
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 2) > 0.01 | length(v(flag)) < 21
  set short
end
let idn = -vmeas#branch
let iup = dc1.vmeas#branch

let mismatch = vecmax(abs(iup - idn) / (0.5 * (iup + idn))) * 100
let flat_up  = vecmax(abs(iup / iup[10] - 1)) * 100
let flat_dn  = vecmax(abs(idn / idn[10] - 1)) * 100
let flatness = flat_up
if flat_dn > flat_up
  let flatness = flat_dn
end
let ua = iup[0] * 1e6
set i_up_bot = "$&ua"
let ua = iup[10] * 1e6
set i_up_mid = "$&ua"
let ua = iup[20] * 1e6
set i_up_top = "$&ua"
let ua = idn[0] * 1e6
set i_dn_bot = "$&ua"
let ua = idn[10] * 1e6
set i_dn_mid = "$&ua"
let ua = idn[20] * 1e6
set i_dn_top = "$&ua"
set mismatch = "$&mismatch"
set flatness = "$&flatness"

* -----------------------------------------------------------------------------
* Tracking on, code 16
* -----------------------------------------------------------------------------
alter vtrack dc = $&supply

alter vup  dc = 0
alter vupb dc = $&supply
alter vdn  dc = $&supply
alter vdnb dc = 0
alter vflag dc = 3
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 3) > 0.01 | length(v(flag)) < 21
  set short
end

alter vup  dc = $&supply
alter vupb dc = 0
alter vdn  dc = 0
alter vdnb dc = $&supply
alter vflag dc = 4
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 4) > 0.01 | length(v(flag)) < 21
  set short
end
let tdn = -vmeas#branch
let tup = dc3.vmeas#branch
let slope_up = (tup[20] - tup[0]) / tup[10] / window
let slope_dn = (tdn[20] - tdn[0]) / tdn[10] / window
let ua = tup[10] * 1e6
set slope_up = "$&slope_up"
set slope_dn = "$&slope_dn"
set i_track_mid = "$&ua"

* -----------------------------------------------------------------------------
* Trim codes at the centre, tracking off
* -----------------------------------------------------------------------------
alter vtrack dc = 0
alter vmeas  dc = $&vmid
alter vup  dc = 0
alter vupb dc = $&supply
alter vdn  dc = $&supply
alter vdnb dc = 0

alter vtrim4 dc = 0
alter vtrim0 dc = $&supply
alter vflag dc = 5
op
if abs(v(flag) - 5) > 0.01
  set short
end
let ua = vmeas#branch * 1e6
set i_code01 = "$&ua"

alter vtrim0 dc = 0
alter vtrim3 dc = $&supply
alter vflag dc = 6
op
if abs(v(flag) - 6) > 0.01
  set short
end
let ua = vmeas#branch * 1e6
set i_code08 = "$&ua"

alter vtrim3 dc = 0
alter vtrim4 dc = $&supply
alter vflag dc = 7
op
if abs(v(flag) - 7) > 0.01
  set short
end
let ua = vmeas#branch * 1e6
set i_code16 = "$&ua"

alter vtrim3 dc = $&supply
alter vtrim2 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim0 dc = $&supply
alter vflag dc = 8
op
if abs(v(flag) - 8) > 0.01
  set short
end
let ua = vmeas#branch * 1e6
set i_code31 = "$&ua"

* -----------------------------------------------------------------------------
* Disabled pump, code 31, up state

* cp_en is swept down rather than stepped, because the disabled operating
* point does not always converge from scratch at ss and -40 C.
* -----------------------------------------------------------------------------
alter vflag dc = 9
dc vcpen $&supply 0 -0.05
if abs(v(flag)[0] - 9) > 0.01
  set short
end
let na = vmeas#branch[length(vmeas#branch) - 1] * 1e9
set i_off = "$&na"
alter vcpen dc = $&supply

* -----------------------------------------------------------------------------
* Idle power and output capacitance, code 16
* -----------------------------------------------------------------------------
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vup  dc = $&supply
alter vupb dc = 0
alter vdn  dc = $&supply
alter vdnb dc = 0
alter vflag dc = 10
op
if abs(v(flag) - 10) > 0.01
  set short
end
let uw = -vpump#branch * supply * 1e6
let mv = (v(xdut.dummy) - v(vctrl)) * 1e3
set power = "$&uw"
set dummy_offset = "$&mv"

* Admittance at 100 MHz with both switch pairs steered to the dummy. The
* flag has no AC drive, so a fresh AC plot shows it at zero.
alter vmeas ac = 1
alter vflag dc = 11
ac lin 1 100meg 100meg
if abs(v(flag)) > 0.01
  set short
end
let ff = abs(imag(vmeas#branch)) / (2 * pi * 100e6) * 1e15
set c_out = "$&ff"
alter vmeas ac = 0

* -----------------------------------------------------------------------------
* Simultaneous 30 ps pulses at 1.25 GHz on 115 fF
* -----------------------------------------------------------------------------
alter rmeas = 1e12
alter cloop = 115e-15
alter vup  dc = $&supply
alter vupb dc = 0
alter vdn  dc = $&supply
alter vdnb dc = 0
alter vflag dc = 12
tran 1p 8.5n
if abs(v(flag)[0] - 12) > 0.01
  set short
end
let tend = time[length(time) - 1]
if tend < 8.49e-9
  set short
end
meas tran v_first find v(vctrl) at=1.3n
meas tran v_last  find v(vctrl) at=8.5n
let fc = 115e-15 * (v_last - v_first) / 9 * 1e15
set charge = "$&fc"

* -----------------------------------------------------------------------------
* Report
* -----------------------------------------------------------------------------
if $?short
  echo "pump bench: a simulation stopped short"
else
  echo "i_up_bot_ua = $i_up_bot"
  echo "i_up_mid_ua = $i_up_mid"
  echo "i_up_top_ua = $i_up_top"
  echo "i_dn_bot_ua = $i_dn_bot"
  echo "i_dn_mid_ua = $i_dn_mid"
  echo "i_dn_top_ua = $i_dn_top"
  echo "mismatch_pct = $mismatch"
  echo "flatness_pct = $flatness"
  echo "track_slope_per_v = $slope_up"
  echo "track_slope_dn_per_v = $slope_dn"
  echo "i_track_mid_ua = $i_track_mid"
  echo "i_code01_ua = $i_code01"
  echo "i_code08_ua = $i_code08"
  echo "i_code16_ua = $i_code16"
  echo "i_code31_ua = $i_code31"
  echo "i_off_na = $i_off"
  echo "power_uw = $power"
  echo "dummy_offset_mv = $dummy_offset"
  echo "c_out_ff = $c_out"
  echo "charge_fc = $charge"
end
.endc
.end
