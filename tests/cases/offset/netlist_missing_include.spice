* An include that is not there
.include netlist_blocks.spice
.include netlist_div4.spice
.include netlist_cp.spice
.include netlist_not_there.spice
