.subckt tildar_div4 clk keep_en q0 q1 vdd vss
Npck ck clk vdd vdd pmos_slvt l=20n nfin=4
Nnck ck clk vss vss nmos_slvt l=20n nfin=4
Nn1_0 x0 ck x0_stack vss nmos_slvt l=20n nfin=2
Np2_0 y0 ck vdd vdd pmos_slvt l=20n nfin=3
Nn9_0 q0 out0 vss vss nmos_slvt l=20n nfin=3
Cwire_ck ck vss {cwire}
Cwire_x0 x0 vss {cwire}
.ends
