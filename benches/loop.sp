* Tildar transistor loop
* =============================================================================
* loop.sp: the core from the reference to clk_out, as the loop bench runs it
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice      the corner's header (vdd, res_scale, cap_scale, cwire)
*   cells.spice       the cell netlists
*   core.spice        spice/tildar_core.spice
*   supply_drive.inc  benches/supply_drive.inc, the supply groups and the
*                     logic's drive of each control
*   params.inc        written by tildar.loopbench for the run: control levels,
*                     the closing time, the run's length and step, and the
*                     filter's starting voltages
*   reference.inc     written by tildar.loopbench: the reference's edges
* so that `ngspice -b loop.sp` in that folder reruns it by hand.

.include corner.spice
.include cells.spice
.include core.spice
.include supply_drive.inc
.include params.inc
.include reference.inc

* serializer clock and logic inputs: one 2-fin inverter each
.subckt load_inv a vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-7 pdej=2.16e-7
Np y a vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-7 pdej=2.16e-7
.ends load_inv

* ---------------------------------------------------------------- supplies
* Each group through its package, grid and decoupling (supply_drive.inc).
* The power-up ramp lets the run start with no operating point.
vvdd_ana vdd_ana_pad 0 pwl(0 0 {ramp} {vdd})
xvdd_ana vdd_ana_pad vdd_ana supply_group
vvdd_vco vdd_vco_pad 0 pwl(0 0 {ramp} {vdd})
xvdd_vco vdd_vco_pad vdd_vco supply_group
vvdd_dig vdd_dig_pad 0 pwl(0 0 {ramp} {vdd})
xvdd_dig vdd_dig_pad vdd_dig supply_group
vvdd_buf vdd_buf_pad 0 pwl(0 0 {ramp} {vdd})
xvdd_buf vdd_buf_pad vdd_buf supply_group

* ---------------------------------------------------------------- reference
* real edges (reference.inc) through the source's 500 Ohm
rref ref_src ref_in 500

* ---------------------------------------------------------------- controls
* Each control through the logic's drive (supply_drive.inc). Static levels
* follow the supply ramp.
.subckt control_drive out level=0
vdrive drive 0 pwl(0 0 {ramp} {level*vdd})
xwire drive out control_wire
.ends control_drive
xband3 band3 control_drive level={band3}
xband2 band2 control_drive level={band2}
xband1 band1 control_drive level={band1}
xband0 band0 control_drive level={band0}
xtrim5 trim5 control_drive level={trim5}
xtrim4 trim4 control_drive level={trim4}
xtrim3 trim3 control_drive level={trim3}
xtrim2 trim2 control_drive level={trim2}
xtrim1 trim1 control_drive level={trim1}
xtrim0 trim0 control_drive level={trim0}
xtrack_en track_en control_drive level={track_en}
xbias_en bias_en control_drive level={bias_en}
xpreset_sel1 preset_sel1 control_drive level={preset_sel1}
xpreset_sel0 preset_sel0 control_drive level={preset_sel0}
* vco_en rises after the ramp; cal_en falls and cp_en rises at the closing
* (both placed beyond the run's end when the run never closes)
vvco_en vco_en_drive 0 pwl(0 0 {ring_start} 0 {ring_start + edge} {vdd})
xvco_en vco_en_drive vco_en control_wire
vcal_en cal_en_drive 0 pwl(0 0 {ramp} {vdd} {close_at} {vdd} {close_at + edge} 0)
xcal_en cal_en_drive cal_en control_wire
vcp_en cp_en_drive 0 pwl(0 0 {close_at} 0 {close_at + edge} {vdd})
xcp_en cp_en_drive cp_en control_wire

* ---------------------------------------------------------------- loads
* serializer clock input, and the logic's two inputs
cload clk_out 0 20f
xload16 fb16 vdd_dig 0 load_inv
xloadq1 fbq1 vdd_dig 0 load_inv

* ---------------------------------------------------------------- core
xcore ref_in clk_out band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ track_en cp_en cal_en preset_sel1 preset_sel0 vco_en bias_en fb16 fbq1
+ vdd_ana vdd_vco vdd_dig vdd_buf 0 tildar_core

* the filter starts where the run's preset holds it
.ic v(xcore.vctrl)={vctrl_start} v(xcore.xlpf.node_c1)={c1_start}

.options method=trap
.tran 1p {stop} 0 {max_step} uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.ringp) v(xcore.ref2) v(xcore.fb) v(xcore.vctrl) v(xcore.xlpf.node_c1) v(clk_out) i(vvdd_ana) i(vvdd_vco) i(vvdd_dig) i(vvdd_buf)
run
let tstop = time[length(time)-1]
echo "reached = $&tstop"
wrdata waves.txt v(xcore.ringp) v(xcore.ref2) v(xcore.fb) v(xcore.vctrl) v(xcore.xlpf.node_c1) v(clk_out) i(vvdd_ana) i(vvdd_vco) i(vvdd_dig) i(vvdd_buf)
quit
.endc
.end
