* Tildar charge pump bench
* =============================================================================
* pump.sp: tildar_cp currents, trim, tracking, dummy hold, power and charge
* =============================================================================

.options method=trap
* With the sink copy at 64 fins the ff sweeps stopped in the bias cell after
* gmin and source stepping, which singular cancel devices started, and 1 TOhm
* did not help. 10 GOhm from every node to ground takes under 74 pA.
.options rshunt=1e10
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
Np  out in vdd vdd pmos_slvt l=20n nfin=3 asej='3*7.29e-16' adej='3*7.29e-16' psej='3*1.08e-7' pdej='3*1.08e-7'
Nn  out in vss vss nmos_slvt l=20n nfin=3 asej='3*7.29e-16' adej='3*7.29e-16' psej='3*1.08e-7' pdej='3*1.08e-7'
.ends

* Each source carries the inverted level of its pin. In the last transient
* up and dn pulse together for 30 ps every 800 ps, as the PFD does at lock.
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
cw_vctrl vctrl 0 {4*cwire}

* The source measures the output current. For the first transient its
* resistor is raised to 1 TOhm, so vctrl floats on the loop's 115 fF.
vmeas   vforce  0      dc {vcentre} ac 0
rmeas   vctrl   vforce 1m
cloop   vctrl   0      1e-18
.ic v(vctrl)={vcentre}

* corner scale and the loop's R, read back in the control section
rscale  scale   0      {cap_scale}
rloop   loop_r  0      {5k*res_scale}

* The replica loop's operating point fails at ss, -40 C and 0.665 V with small
* codes unless dummy starts near vctrl.
.nodeset v(xdut.dummy)={vcentre}

.control
set num_threads=1

* tuning window, 21 points
let supply = @vpump[dc]
let vbot   = 0.2
let vtop   = supply - 0.25
let vmid   = (supply - 0.05) / 2
let vstep  = (vtop - vbot) / 20
let window = vtop - vbot
let c_loop = @rscale[resistance] * 115e-15

* =============================================================================
* Tracking off, codes 32 and 63
* =============================================================================
* In the up state up is alone, so dummy must source the sink's current; in
* the down state it must take the source's.
alter vtrim5 dc = $&supply

alter vup  dc = 0
alter vupb dc = $&supply
alter vdn  dc = $&supply
alter vdnb dc = 0
alter vflag dc = 1
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 1) > 0.01 | length(v(flag)) < 21
  set short
end
let x = vecmax(abs(v(xdut.dummy) - v(vctrl))) * 1e3
set hold_up32 = "$&x"

alter vup  dc = $&supply
alter vupb dc = 0
alter vdn  dc = 0
alter vdnb dc = $&supply
alter vflag dc = 2
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 2) > 0.01 | length(v(flag)) < 21
  set short
end
let x = vecmax(abs(v(xdut.dummy) - v(vctrl))) * 1e3
set hold_dn32 = "$&x"
let idn = -vmeas#branch
let iup = dc1.vmeas#branch
let x = vecmax(abs(iup - idn) / (0.5 * (iup + idn))) * 100
set mismatch32 = "$&x"
let x = vecmax(abs(iup / iup[10] - 1)) * 100
let y = vecmax(abs(idn / idn[10] - 1)) * 100
if y > x
  let x = y
end
set flat32 = "$&x"
let ua = iup * 1e6
let x = ua[0]
set i_up_bot = "$&x"
let x = ua[10]
set i_up_mid = "$&x"
let x = ua[20]
set i_up_top = "$&x"
let ua = idn * 1e6
let x = ua[0]
set i_dn_bot = "$&x"
let x = ua[10]
set i_dn_mid = "$&x"
let x = ua[20]
set i_dn_top = "$&x"

alter vtrim4 dc = $&supply
alter vtrim3 dc = $&supply
alter vtrim2 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim0 dc = $&supply

alter vup  dc = 0
alter vupb dc = $&supply
alter vdn  dc = $&supply
alter vdnb dc = 0
alter vflag dc = 3
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 3) > 0.01 | length(v(flag)) < 21
  set short
end
let x = vecmax(abs(v(xdut.dummy) - v(vctrl))) * 1e3
set hold_up63 = "$&x"

alter vup  dc = $&supply
alter vupb dc = 0
alter vdn  dc = 0
alter vdnb dc = $&supply
alter vflag dc = 4
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 4) > 0.01 | length(v(flag)) < 21
  set short
end
let x = vecmax(abs(v(xdut.dummy) - v(vctrl))) * 1e3
set hold_dn63 = "$&x"
let idn = -vmeas#branch
let iup = dc3.vmeas#branch
let x = vecmax(abs(iup - idn) / (0.5 * (iup + idn))) * 100
set mismatch63 = "$&x"
let x = vecmax(abs(iup / iup[10] - 1)) * 100
let y = vecmax(abs(idn / idn[10] - 1)) * 100
if y > x
  let x = y
end
set flat63 = "$&x"
let ua = iup * 1e6
let x = ua[0]
set i63_up_bot = "$&x"
let x = ua[20]
set i63_up_top = "$&x"
let ua = idn * 1e6
let x = ua[0]
set i63_dn_bot = "$&x"
let x = ua[20]
set i63_dn_top = "$&x"

* =============================================================================
* Tracking on, code 32
* =============================================================================
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vtrack dc = $&supply

alter vup  dc = 0
alter vupb dc = $&supply
alter vdn  dc = $&supply
alter vdnb dc = 0
alter vflag dc = 5
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 5) > 0.01 | length(v(flag)) < 21
  set short
end

alter vup  dc = $&supply
alter vupb dc = 0
alter vdn  dc = 0
alter vdnb dc = $&supply
alter vflag dc = 6
dc vmeas $&vbot $&vtop $&vstep
if abs(v(flag)[0] - 6) > 0.01 | length(v(flag)) < 21
  set short
end

* Ratio of the tracked current at the window ends, and its largest step from
* the straight line through the ends, in percent of the middle current.
let tdn = -vmeas#branch
let tup = dc5.vmeas#branch
let track = (tup + tdn) / 2
let sweep = vbot + vstep * vector(21)
let line = track[0] + (track[20] - track[0]) * (sweep - vbot) / window
let x = track[20] / track[0]
set track_ratio = "$&x"
let x = vecmax(abs(track - line)) / track[10] * 100
set track_linearity = "$&x"
let x = (track[15] - track[5]) / (track[20] - track[0])
set track_mid_share = "$&x"
let x = vecmax(abs(tup - tdn) / track) * 100
set track_mismatch = "$&x"
let ua = track * 1e6
let x = ua[0]
set i_track_bot = "$&x"
let x = ua[10]
set i_track_mid = "$&x"
let x = ua[20]
set i_track_top = "$&x"

* =============================================================================
* Trim codes at the centre, tracking off
* =============================================================================
alter vtrack dc = 0
alter vmeas  dc = $&vmid
alter vup  dc = 0
alter vupb dc = $&supply
alter vdn  dc = $&supply
alter vdnb dc = 0

alter vtrim5 dc = 0
alter vtrim0 dc = $&supply
alter vflag dc = 7
op
if abs(v(flag) - 7) > 0.01
  set short
end
let x = vmeas#branch * 1e6
set i_code01 = "$&x"

alter vtrim0 dc = 0
alter vtrim4 dc = $&supply
alter vflag dc = 8
op
if abs(v(flag) - 8) > 0.01
  set short
end
let x = vmeas#branch * 1e6
set i_code16 = "$&x"

alter vtrim4 dc = 0
alter vtrim5 dc = $&supply
alter vflag dc = 9
op
if abs(v(flag) - 9) > 0.01
  set short
end
let x = vmeas#branch * 1e6
set i_code32 = "$&x"
let x = x / 32
set code_step = "$&x"
let x = x * 32e-6 * @rloop[resistance]
set icp_r = "$&x"

alter vtrim4 dc = $&supply
alter vtrim3 dc = $&supply
alter vtrim2 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim0 dc = $&supply
alter vflag dc = 10
op
if abs(v(flag) - 10) > 0.01
  set short
end
let x = vmeas#branch * 1e6
set i_code63 = "$&x"

* =============================================================================
* Disabled pump, code 63, up state
* =============================================================================
* cp_en is swept down rather than stepped, because the disabled operating
* point does not always converge from scratch at ss and -40 C.
alter vflag dc = 11
dc vcpen $&supply 0 -0.05
if abs(v(flag)[0] - 11) > 0.01
  set short
end
let x = vmeas#branch[length(vmeas#branch) - 1] * 1e9
set i_off = "$&x"
alter vcpen dc = $&supply

* =============================================================================
* Idle power, dummy offset and output capacitance, code 32
* =============================================================================
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vup  dc = $&supply
alter vupb dc = 0
alter vdn  dc = $&supply
alter vdnb dc = 0
alter vflag dc = 12
op
if abs(v(flag) - 12) > 0.01
  set short
end
let x = -vpump#branch * supply * 1e6
set power = "$&x"
let x = (v(xdut.dummy) - v(vctrl)) * 1e3
set dummy_offset = "$&x"
let x = (v(vpre_hi) - v(vpre_lo)) * 1e3
set preset_step = "$&x"
let x = vmeas#branch * 1e9
set i_idle = "$&x"

* Admittance at 100 MHz with both switch pairs steered to the dummy. The
* flag has no AC drive, so a fresh AC plot shows it at zero.
alter vmeas ac = 1
alter vflag dc = 13
ac lin 1 100meg 100meg
if abs(v(flag)) > 0.01
  set short
end
let x = abs(imag(vmeas#branch)) / (2 * pi * 100e6) * 1e15
set c_out = "$&x"
alter vmeas ac = 0

* =============================================================================
* Transients on 115 fF, code 32
* =============================================================================
* First simultaneous 30 ps pulses at 1.25 GHz on 115 fF. Then one-sided
* 200 ps pulses, up alone and then down alone, with vctrl held by the source
* again, so that only the dummy node can move.
alter rmeas = 1e12
alter @cloop[capacitance] = $&c_loop
alter vflag dc = 14
tran 1p 8.5n
if abs(v(flag)[0] - 14) > 0.01
  set short
end
let tend = time[length(time) - 1]
if tend < 8.49e-9
  set short
end
meas tran v_first find v(vctrl) at=1.3n
meas tran v_last  find v(vctrl) at=8.5n
let x = c_loop * (v_last - v_first) / 9 * 1e15
set charge = "$&x"

alter rmeas = 1e-3
alter @vup[pulse]  = [ $&supply 0 100e-12 10e-12 10e-12 200e-12 1.6e-9 ]
alter @vupb[pulse] = [ 0 $&supply 100e-12 10e-12 10e-12 200e-12 1.6e-9 ]
alter @vdn[pulse]  = [ $&supply 0 900e-12 10e-12 10e-12 200e-12 1.6e-9 ]
alter @vdnb[pulse] = [ 0 $&supply 900e-12 10e-12 10e-12 200e-12 1.6e-9 ]
alter vflag dc = 15
tran 1p 3.2n
if abs(v(flag)[0] - 15) > 0.01
  set short
end
let tend = time[length(time) - 1]
if tend < 3.19e-9
  set short
end
let x = vecmax(abs(v(xdut.dummy) - v(vctrl))) * 1e3
set pulse_hold = "$&x"

* =============================================================================
* Report
* =============================================================================
if $?short
  echo "pump bench: a simulation stopped short"
  quit 1
end
let mismatch = $mismatch32
if $mismatch63 > mismatch
  let mismatch = $mismatch63
end
let flatness = $flat32
if $flat63 > flatness
  let flatness = $flat63
end
let hold = $hold_up32
if $hold_dn32 > hold
  let hold = $hold_dn32
end
if $hold_up63 > hold
  let hold = $hold_up63
end
if $hold_dn63 > hold
  let hold = $hold_dn63
end
echo "i_up_bot_ua = $i_up_bot"
echo "i_up_mid_ua = $i_up_mid"
echo "i_up_top_ua = $i_up_top"
echo "i_dn_bot_ua = $i_dn_bot"
echo "i_dn_mid_ua = $i_dn_mid"
echo "i_dn_top_ua = $i_dn_top"
echo "i63_up_bot_ua = $i63_up_bot"
echo "i63_up_top_ua = $i63_up_top"
echo "i63_dn_bot_ua = $i63_dn_bot"
echo "i63_dn_top_ua = $i63_dn_top"
echo "mismatch32_pct = $mismatch32"
echo "mismatch63_pct = $mismatch63"
echo "flatness32_pct = $flat32"
echo "flatness63_pct = $flat63"
echo "mismatch_pct = $&mismatch"
echo "flatness_pct = $&flatness"
echo "dummy_up_alone_mv = $hold_up32"
echo "dummy_dn_alone_mv = $hold_dn32"
echo "dummy_up_alone63_mv = $hold_up63"
echo "dummy_dn_alone63_mv = $hold_dn63"
echo "dummy_hold_mv = $&hold"
echo "dummy_pulse_mv = $pulse_hold"
echo "dummy_offset_mv = $dummy_offset"
echo "track_ratio = $track_ratio"
echo "track_linearity_pct = $track_linearity"
echo "track_mid_share = $track_mid_share"
echo "track_mismatch_pct = $track_mismatch"
echo "i_track_bot_ua = $i_track_bot"
echo "i_track_mid_ua = $i_track_mid"
echo "i_track_top_ua = $i_track_top"
echo "i_code01_ua = $i_code01"
echo "i_code16_ua = $i_code16"
echo "i_code32_ua = $i_code32"
echo "i_code63_ua = $i_code63"
echo "code_step_ua = $code_step"
echo "icp_r_v = $icp_r"
echo "i_off_na = $i_off"
echo "i_idle_na = $i_idle"
echo "power_uw = $power"
echo "preset_step_mv = $preset_step"
echo "c_out_ff = $c_out"
echo "charge_fc = $charge"

* CPU time of this run, read by tildar.cputime
shell python3 $ROOT/tildar/cputime.py --ngspice
.endc
.end
