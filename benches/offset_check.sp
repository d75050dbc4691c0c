* Tildar offset bench: threshold shift of delvtrand
* =============================================================================
* offset_check.sp: gate sweep of 2-fin devices with and without delvtrand
* =============================================================================
* Run in a folder that holds, beside a link to this deck:
*   corner.spice  the corner's header (vdd)
*   params.inc    written by tildar.offsetbench: the delvtrand shift (V)
* so that `ngspice -b offset_check.sp` in that folder reruns it by hand.

.include corner.spice
.include params.inc

* ---------------------------------------------------------------- gates
vg g 0 0
eg gp 0 g 0 -1

* ---------------------------------------------------------------- nmos
* nominal, shifted up and shifted down, each at 50 mV of drain
vdn0 dn0 0 0.05
Nn0 dn0 g 0 0 nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
vdn1 dn1 0 0.05
Nn1 dn1 g 0 0 nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7' delvtrand={shift}
vdn2 dn2 0 0.05
Nn2 dn2 g 0 0 nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7' delvtrand={-shift}

* ---------------------------------------------------------------- pmos
vdp0 dp0 0 -0.05
Np0 dp0 gp 0 0 pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
vdp1 dp1 0 -0.05
Np1 dp1 gp 0 0 pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7' delvtrand={shift}
vdp2 dp2 0 -0.05
Np2 dp2 gp 0 0 pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7' delvtrand={-shift}

.dc vg 0 {vdd} 1m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata check.txt i(vdn0) i(vdn1) i(vdn2) i(vdp0) i(vdp1) i(vdp2)
.endc
.end
