** Four small blocks in the netlister's form
.subckt tildar_doubler ref_in ref2 vdd vss
*.PININFO ref_in:I ref2:O vdd:B vss:B
Nn1 refb ref_in vss vss nmos_rvt l=20n nfin=1
Np1 refb ref_in vdd vdd pmos_rvt l=20n nfin=4
Cwire_refb refb vss {cwire}
.ends

.subckt tildar_pfd ref2 fb up upb dn dnb vdd vss
Nn1 up ref2 vss vss nmos_slvt l=20n
* fin count on the next line
+ nfin=2 asej='2 *7.29e-16'
Np1 up ref2 vdd vdd pmos_slvt l=20n nfin=16
.ends

.subckt tildar_lpf vctrl cal_en preset_sel1 preset_sel0 vpre_lo vpre_mid vpre_hi ilpf vdd vss
Nsw vctrl cal_en node_c1 vss nmos_lvt l=20n nfin=9
C1 node_c1 vss '7.2p *cap_scale'
C2 vctrl vss '106f *cap_scale'
.ends

.subckt tildar_bias bias_en icp ilpf vpre_lo vpre_mid vpre_hi vdd vss
Nmirror icp icp vss vss nmos_rvt l=20n nfin=25
.ends
