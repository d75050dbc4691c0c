* =============================================================================
* supply_drive.inc: supply groups and control drive around the core
* =============================================================================

* ---------------------------------------------------------------- supply group
* A bump and package trace (1 Ohm) and the IP's share of the grid feed each
* group, with 200 pF of MOS decoupling under it through 0.5 Ohm. An ideal
* 0 Ohm supply gave 'timestep too small' at vdd_ana when a seed's operating
* point moved fast. The package inductance is left out, since 1 Ohm into
* 200 pF already sets the supply's own time constant at 200 ps.
.subckt supply_group pad rail
rpkg pad rail 1
rdec rail dec 0.5
cdec dec 0 {2.000e-10*cap_scale}
.ends supply_group

* ---------------------------------------------------------------- control wire
* Each control comes from one of the logic's output flip-flops, about 2 kOhm,
* over a wire. A control held by an ideal source at the gate stopped the loop
* at 400 MHz with 'timestep too small' on its branch.
.subckt control_wire drive pin
rdrive drive pin 2000
cw pin 0 {4*cwire}
.ends control_wire
