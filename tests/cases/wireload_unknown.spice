.subckt odd a y vdd vss
Q1 c b e npn
.ends
