* =============================================================================
* noise_ring_circuit.sp: ring, first divider and output buffer of the noise bench
* =============================================================================
* Included as circuit.spice by every ring deck of the noise bench. It takes
* vdd and cwire from the corner's header, and vctrl and band3 to band0 (each
* 0 or 1) from the run's params.inc.

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vgnd     vss      0    0
vsup     vdd      vss  {vdd}
vsup_vco vdd_vco  vss  {vdd}
vtune    vctrl    vss  {vctrl}
vb0      band0    vss  {band0*vdd}
vb1      band1    vss  {band1*vdd}
vb2      band2    vss  {band2*vdd}
vb3      band3    vss  {band3*vdd}
ven      vco_en   vss  {vdd}

* -----------------------------------------------------------------------------
* Ring, first divider and their loads
* -----------------------------------------------------------------------------
xdut vctrl band3 band2 band1 band0 vco_en outp outn vdd_vco vss tildar_vco
xdiv outp vss q0 q1 vdd vss tildar_div4

* second divider's inputs, 2 fins each
Nq0_p q0_load q0 vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nq0_n q0_load q0 vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nq1_p q1_load q1 vdd vdd pmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'
Nq1_n q1_load q1 vss vss nmos_rvt l=20n nfin=2 asej='2*7.29e-16' adej='2*7.29e-16' psej='2*1.08e-7' pdej='2*1.08e-7'

* output buffer into the serializer's clock input
xbuf outn clk_out vdd vss tildar_outbuf
cclk clk_out vss 20f

* wires
cw_vctrl   vctrl   vss  {4*cwire}
cw_outp    outp    vss  {4*cwire}
cw_outn    outn    vss  {4*cwire}
cw_q0      q0      vss  {4*cwire}
cw_q1      q1      vss  {4*cwire}
cw_clk_out clk_out vss  {4*cwire}
