v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist '@value *res_scale'"
template="name=R1 value=1k"
}
V {}
S {}
E {}
L 4 0 -30 0 -15 {}
L 4 0 15 0 30 {}
L 4 -7.5 -15 7.5 -15 {}
L 4 -7.5 15 7.5 15 {}
L 4 -7.5 -15 -7.5 15 {}
L 4 7.5 -15 7.5 15 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name @value} 12 -10 0 0 0.15 0.15 {}
T {@comment} 12 4 0 0 0.12 0.12 {layer=8}
