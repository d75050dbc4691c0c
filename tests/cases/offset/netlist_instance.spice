* A pump holding a subcircuit instance
.include netlist_blocks.spice
.include netlist_div4.spice
.subckt tildar_cp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en icp vref vctrl vdd vss
xmirror icp vctrl vss mirror
.ends
