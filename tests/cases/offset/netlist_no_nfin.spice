* A pump device without a fin count
.include netlist_blocks.spice
.include netlist_div4.spice
.subckt tildar_cp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en icp vref vctrl vdd vss
Nout vctrl dn vss vss nmos_slvt l=20n
.ends
