* No bias cell
.include netlist_div4.spice
.subckt tildar_doubler ref_in ref2 vdd vss
Nn1 refb ref_in vss vss nmos_rvt l=20n nfin=1
.ends
.subckt tildar_pfd ref2 fb up upb dn dnb vdd vss
Nn1 up ref2 vss vss nmos_slvt l=20n nfin=2
.ends
.subckt tildar_cp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en icp vref vctrl vdd vss
Nout vctrl dn vss vss nmos_slvt l=20n nfin=48
.ends
.subckt tildar_lpf vctrl cal_en preset_sel1 preset_sel0 vpre_lo vpre_mid vpre_hi ilpf vdd vss
Nsw vctrl cal_en node_c1 vss nmos_lvt l=20n nfin=9
.ends
