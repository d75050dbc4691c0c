.subckt broken a y vdd vss
Nn1 mid a vss vss nmos_rvt l=20n nfin=2
