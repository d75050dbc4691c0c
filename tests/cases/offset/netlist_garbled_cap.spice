* Filter whose C2 has no readable value
.include netlist_div4.spice
.subckt tildar_lpf vctrl cal_en preset_sel1 preset_sel0 vpre_lo vpre_mid vpre_hi ilpf vdd vss
Nsw vctrl cal_en node_c1 vss nmos_lvt l=20n nfin=9
C1 node_c1 vss '7.2p *cap_scale'
C2 vctrl vss {c2_value}
.ends
