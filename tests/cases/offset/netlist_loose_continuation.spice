* A continuation that follows no element
.include netlist_blocks.spice
+ nfin=2
