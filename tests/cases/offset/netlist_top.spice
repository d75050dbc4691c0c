* Cells of a small test netlist, as signoff lists them
.include "netlist_blocks.spice"
.include netlist_cp.spice
.include netlist_div4.spice
