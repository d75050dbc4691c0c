v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tildar_cp.sch: charge pump with trim and tracking} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=trim5}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 -340 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 -300 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 -280 0 0 {name=p10 lab=trim0}
C {ipin.sym} -400 -260 0 0 {name=p11 lab=track_en}
C {ipin.sym} -400 -240 0 0 {name=p12 lab=cp_en}
C {ipin.sym} -400 -220 0 0 {name=p13 lab=icp}
C {ipin.sym} -400 -200 0 0 {name=p14 lab=vref}
C {opin.sym} -400 -180 0 0 {name=p15 lab=vctrl}
C {iopin.sym} -400 -160 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p17 lab=vss}
T {reference diode and trim DAC} -40 -380 0 0 0.3 0.3 {}
C {nfet.sym} 0 -300 0 0 {name=Nref_upper model=nmos_slvt nfin=16 comment="16 fins: 12.5 uA diode at 0.78 uA per fin, the DAC unit"}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=icp}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=icp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=ref_mid}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
C {nfet.sym} 200 -300 0 0 {name=Nref_lower model=nmos_rvt nfin=16 comment="rvt under slvt forms a self-cascode"}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=ref_mid}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=icp}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=vss}
C {nfet.sym} 400 -300 0 0 {name=Ntrim0 model=nmos_slvt nfin=1 comment="1 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=dac_sum}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=leg0}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 -300 0 0 {name=Nleg0_upper model=nmos_slvt nfin=1 comment="1 fins: weight 1 of 0.78 uA"}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=leg0}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=icp}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=leg0_mid}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=vss}
C {nfet.sym} 800 -300 0 0 {name=Nleg0_lower model=nmos_rvt nfin=1 comment="matches Nref_lower density"}
C {lab_pin.sym} 820 -330 0 0 {name=l17 lab=leg0_mid}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=icp}
C {lab_pin.sym} 820 -270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 -300 0 0 {name=Ntrim1 model=nmos_slvt nfin=1 comment="1 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} 1020 -330 0 0 {name=l21 lab=dac_sum}
C {lab_pin.sym} 980 -300 0 0 {name=l22 lab=trim1}
C {lab_pin.sym} 1020 -270 0 0 {name=l23 lab=leg1}
C {lab_pin.sym} 1020 -300 0 0 {name=l24 lab=vss}
C {nfet.sym} 1200 -300 0 0 {name=Nleg1_upper model=nmos_slvt nfin=2 comment="2 fins: weight 2 of 0.78 uA"}
C {lab_pin.sym} 1220 -330 0 0 {name=l25 lab=leg1}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 lab=icp}
C {lab_pin.sym} 1220 -270 0 0 {name=l27 lab=leg1_mid}
C {lab_pin.sym} 1220 -300 0 0 {name=l28 lab=vss}
C {nfet.sym} 1400 -300 0 0 {name=Nleg1_lower model=nmos_rvt nfin=2 comment="matches Nref_lower density"}
C {lab_pin.sym} 1420 -330 0 0 {name=l29 lab=leg1_mid}
C {lab_pin.sym} 1380 -300 0 0 {name=l30 lab=icp}
C {lab_pin.sym} 1420 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 -300 0 0 {name=l32 lab=vss}
C {nfet.sym} 0 -140 0 0 {name=Ntrim2 model=nmos_slvt nfin=2 comment="2 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} 20 -170 0 0 {name=l33 lab=dac_sum}
C {lab_pin.sym} -20 -140 0 0 {name=l34 lab=trim2}
C {lab_pin.sym} 20 -110 0 0 {name=l35 lab=leg2}
C {lab_pin.sym} 20 -140 0 0 {name=l36 lab=vss}
C {nfet.sym} 200 -140 0 0 {name=Nleg2_upper model=nmos_slvt nfin=4 comment="4 fins: weight 4 of 0.78 uA"}
C {lab_pin.sym} 220 -170 0 0 {name=l37 lab=leg2}
C {lab_pin.sym} 180 -140 0 0 {name=l38 lab=icp}
C {lab_pin.sym} 220 -110 0 0 {name=l39 lab=leg2_mid}
C {lab_pin.sym} 220 -140 0 0 {name=l40 lab=vss}
C {nfet.sym} 400 -140 0 0 {name=Nleg2_lower model=nmos_rvt nfin=4 comment="matches Nref_lower density"}
C {lab_pin.sym} 420 -170 0 0 {name=l41 lab=leg2_mid}
C {lab_pin.sym} 380 -140 0 0 {name=l42 lab=icp}
C {lab_pin.sym} 420 -110 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 -140 0 0 {name=l44 lab=vss}
C {nfet.sym} 600 -140 0 0 {name=Ntrim3 model=nmos_slvt nfin=4 comment="4 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} 620 -170 0 0 {name=l45 lab=dac_sum}
C {lab_pin.sym} 580 -140 0 0 {name=l46 lab=trim3}
C {lab_pin.sym} 620 -110 0 0 {name=l47 lab=leg3}
C {lab_pin.sym} 620 -140 0 0 {name=l48 lab=vss}
C {nfet.sym} 800 -140 0 0 {name=Nleg3_upper model=nmos_slvt nfin=8 comment="8 fins: weight 8 of 0.78 uA"}
C {lab_pin.sym} 820 -170 0 0 {name=l49 lab=leg3}
C {lab_pin.sym} 780 -140 0 0 {name=l50 lab=icp}
C {lab_pin.sym} 820 -110 0 0 {name=l51 lab=leg3_mid}
C {lab_pin.sym} 820 -140 0 0 {name=l52 lab=vss}
C {nfet.sym} 1000 -140 0 0 {name=Nleg3_lower model=nmos_rvt nfin=8 comment="matches Nref_lower density"}
C {lab_pin.sym} 1020 -170 0 0 {name=l53 lab=leg3_mid}
C {lab_pin.sym} 980 -140 0 0 {name=l54 lab=icp}
C {lab_pin.sym} 1020 -110 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 -140 0 0 {name=l56 lab=vss}
C {nfet.sym} 1200 -140 0 0 {name=Ntrim4 model=nmos_slvt nfin=8 comment="8 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} 1220 -170 0 0 {name=l57 lab=dac_sum}
C {lab_pin.sym} 1180 -140 0 0 {name=l58 lab=trim4}
C {lab_pin.sym} 1220 -110 0 0 {name=l59 lab=leg4}
C {lab_pin.sym} 1220 -140 0 0 {name=l60 lab=vss}
C {nfet.sym} 1400 -140 0 0 {name=Nleg4_upper model=nmos_slvt nfin=16 comment="16 fins: weight 16 of 0.78 uA"}
C {lab_pin.sym} 1420 -170 0 0 {name=l61 lab=leg4}
C {lab_pin.sym} 1380 -140 0 0 {name=l62 lab=icp}
C {lab_pin.sym} 1420 -110 0 0 {name=l63 lab=leg4_mid}
C {lab_pin.sym} 1420 -140 0 0 {name=l64 lab=vss}
C {nfet.sym} 0 20 0 0 {name=Nleg4_lower model=nmos_rvt nfin=16 comment="matches Nref_lower density"}
C {lab_pin.sym} 20 -10 0 0 {name=l65 lab=leg4_mid}
C {lab_pin.sym} -20 20 0 0 {name=l66 lab=icp}
C {lab_pin.sym} 20 50 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 20 0 0 {name=l68 lab=vss}
C {nfet.sym} 200 20 0 0 {name=Ntrim5 model=nmos_slvt nfin=16 comment="16 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} 220 -10 0 0 {name=l69 lab=dac_sum}
C {lab_pin.sym} 180 20 0 0 {name=l70 lab=trim5}
C {lab_pin.sym} 220 50 0 0 {name=l71 lab=leg5}
C {lab_pin.sym} 220 20 0 0 {name=l72 lab=vss}
C {nfet.sym} 400 20 0 0 {name=Nleg5_upper model=nmos_slvt nfin=32 comment="32 fins: weight 32 of 0.78 uA"}
C {lab_pin.sym} 420 -10 0 0 {name=l73 lab=leg5}
C {lab_pin.sym} 380 20 0 0 {name=l74 lab=icp}
C {lab_pin.sym} 420 50 0 0 {name=l75 lab=leg5_mid}
C {lab_pin.sym} 420 20 0 0 {name=l76 lab=vss}
C {nfet.sym} 600 20 0 0 {name=Nleg5_lower model=nmos_rvt nfin=32 comment="matches Nref_lower density"}
C {lab_pin.sym} 620 -10 0 0 {name=l77 lab=leg5_mid}
C {lab_pin.sym} 580 20 0 0 {name=l78 lab=icp}
C {lab_pin.sym} 620 50 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 20 0 0 {name=l80 lab=vss}
C {nfet.sym} 800 20 0 0 {name=Nenable model=nmos_slvt nfin=16 comment="16 fins: carries the whole DAC current at code 63"}
C {lab_pin.sym} 820 -10 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 780 20 0 0 {name=l82 lab=cp_en}
C {lab_pin.sym} 820 50 0 0 {name=l83 lab=dac_sum}
C {lab_pin.sym} 820 20 0 0 {name=l84 lab=vss}
T {trimmed current mirrors} -40 300 0 0 0.3 0.3 {}
C {pfet.sym} 0 380 0 0 {name=Npdac_upper model=pmos_slvt nfin=64 comment="64 fins: under 1 uA per fin at code 63"}
C {lab_pin.sym} 20 350 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} -20 380 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 20 410 0 0 {name=l87 lab=pdac_mid}
C {lab_pin.sym} 20 380 0 0 {name=l88 lab=vdd}
C {pfet.sym} 200 380 0 0 {name=Npdac_lower model=pmos_rvt nfin=64 comment="rvt above slvt forms a self-cascode"}
C {lab_pin.sym} 220 350 0 0 {name=l89 lab=pdac_mid}
C {lab_pin.sym} 180 380 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 220 410 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 220 380 0 0 {name=l92 lab=vdd}
C {pfet.sym} 400 380 0 0 {name=Ncopy_upper model=pmos_slvt nfin=32 comment="32 fins: half of Npdac into the sink side, to save current"}
C {lab_pin.sym} 420 350 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 380 380 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 420 410 0 0 {name=l95 lab=copy_mid}
C {lab_pin.sym} 420 380 0 0 {name=l96 lab=vdd}
C {pfet.sym} 600 380 0 0 {name=Ncopy_lower model=pmos_rvt nfin=32 comment="same as Npdac_lower"}
C {lab_pin.sym} 620 350 0 0 {name=l97 lab=copy_mid}
C {lab_pin.sym} 580 380 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 620 410 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 620 380 0 0 {name=l100 lab=vdd}
C {nfet.sym} 800 380 0 0 {name=Nndac_upper model=nmos_slvt nfin=32 comment="32 fins: sink-side diode, same density as the sink"}
C {lab_pin.sym} 820 350 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 780 380 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 820 410 0 0 {name=l103 lab=ndac_mid}
C {lab_pin.sym} 820 380 0 0 {name=l104 lab=vss}
C {nfet.sym} 1000 380 0 0 {name=Nndac_lower model=nmos_rvt nfin=32 comment="self-cascode like the sink"}
C {lab_pin.sym} 1020 350 0 0 {name=l105 lab=ndac_mid}
C {lab_pin.sym} 980 380 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1020 410 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1020 380 0 0 {name=l108 lab=vss}
C {pfet.sym} 1200 380 0 0 {name=Npull_vbp model=pmos_lvt nfin=1 comment="1 fin: parks the PMOS mirrors off when disabled"}
C {lab_pin.sym} 1220 350 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 1180 380 0 0 {name=l110 lab=cp_en}
C {lab_pin.sym} 1220 410 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 380 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1400 380 0 0 {name=Npull_vbn model=nmos_lvt nfin=1 comment="1 fin: parks the sink off when disabled"}
C {lab_pin.sym} 1420 350 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 1380 380 0 0 {name=l114 lab=cp_enb}
C {lab_pin.sym} 1420 410 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1420 380 0 0 {name=l116 lab=vss}
C {pfet.sym} 0 540 0 0 {name=Nenable_p model=pmos_rvt nfin=1 comment="1 fin: static enable inverter"}
C {lab_pin.sym} 20 510 0 0 {name=l117 lab=cp_enb}
C {lab_pin.sym} -20 540 0 0 {name=l118 lab=cp_en}
C {lab_pin.sym} 20 570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 20 540 0 0 {name=l120 lab=vdd}
C {nfet.sym} 200 540 0 0 {name=Nenable_n model=nmos_rvt nfin=1 comment="1 fin: static enable inverter"}
C {lab_pin.sym} 220 510 0 0 {name=l121 lab=cp_enb}
C {lab_pin.sym} 180 540 0 0 {name=l122 lab=cp_en}
C {lab_pin.sym} 220 570 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 540 0 0 {name=l124 lab=vss}
T {steered source and sink} -40 820 0 0 0.3 0.3 {}
C {pfet.sym} 0 900 0 0 {name=Nup_lower model=pmos_rvt nfin=96 comment="96 fins: 1.5 x Npdac, 1.24 uA per code at tt"}
C {lab_pin.sym} 20 870 0 0 {name=l125 lab=up_mid}
C {lab_pin.sym} -20 900 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 20 930 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l128 lab=vdd}
C {pfet.sym} 200 900 0 0 {name=Nup_upper model=pmos_slvt nfin=96 comment="96 fins: keeps the knee low at code 63 and the hot fast crossing"}
C {lab_pin.sym} 220 870 0 0 {name=l129 lab=src_p}
C {lab_pin.sym} 180 900 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 220 930 0 0 {name=l131 lab=up_mid}
C {lab_pin.sym} 220 900 0 0 {name=l132 lab=vdd}
C {pfet.sym} 400 900 0 0 {name=Nup_out model=pmos_slvt nfin=24 comment="24 fins: half of the former 48 halves its edge charge on vctrl, and code 63 still holds at the ss window top"}
C {lab_pin.sym} 420 870 0 0 {name=l133 lab=vctrl}
C {lab_pin.sym} 380 900 0 0 {name=l134 lab=upb}
C {lab_pin.sym} 420 930 0 0 {name=l135 lab=src_p}
C {lab_pin.sym} 420 900 0 0 {name=l136 lab=vdd}
C {pfet.sym} 600 900 0 0 {name=Nup_dummy model=pmos_slvt nfin=24 comment="mirrors Nup_out so the source sees the same switch both ways"}
C {lab_pin.sym} 620 870 0 0 {name=l137 lab=dummy}
C {lab_pin.sym} 580 900 0 0 {name=l138 lab=up}
C {lab_pin.sym} 620 930 0 0 {name=l139 lab=src_p}
C {lab_pin.sym} 620 900 0 0 {name=l140 lab=vdd}
C {nfet.sym} 800 900 0 0 {name=Ndn_out model=nmos_slvt nfin=24 comment="24 fins: same sizing rule as Nup_out at the window bottom"}
C {lab_pin.sym} 820 870 0 0 {name=l141 lab=vctrl}
C {lab_pin.sym} 780 900 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 820 930 0 0 {name=l143 lab=src_n}
C {lab_pin.sym} 820 900 0 0 {name=l144 lab=vss}
C {nfet.sym} 1000 900 0 0 {name=Ndn_dummy model=nmos_slvt nfin=24 comment="mirrors Ndn_out"}
C {lab_pin.sym} 1020 870 0 0 {name=l145 lab=dummy}
C {lab_pin.sym} 980 900 0 0 {name=l146 lab=dnb}
C {lab_pin.sym} 1020 930 0 0 {name=l147 lab=src_n}
C {lab_pin.sym} 1020 900 0 0 {name=l148 lab=vss}
C {nfet.sym} 1200 900 0 0 {name=Nsink_upper model=nmos_slvt nfin=96 comment="96 fins: 3 x Nndac, same current as the source"}
C {lab_pin.sym} 1220 870 0 0 {name=l149 lab=src_n}
C {lab_pin.sym} 1180 900 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 1220 930 0 0 {name=l151 lab=sink_mid}
C {lab_pin.sym} 1220 900 0 0 {name=l152 lab=vss}
C {nfet.sym} 1400 900 0 0 {name=Nsink_lower model=nmos_rvt nfin=96 comment="rvt under slvt forms a self-cascode"}
C {lab_pin.sym} 1420 870 0 0 {name=l153 lab=sink_mid}
C {lab_pin.sym} 1380 900 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 1420 930 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1420 900 0 0 {name=l156 lab=vss}
T {replica amplifier holding dummy} -40 1180 0 0 0.3 0.3 {}
C {pfet.sym} 0 1260 0 0 {name=Naux_lower model=pmos_rvt nfin=144 comment="144 fins: 1.5 x the source, so Nhold carries 0.5 to 2.5 Icp"}
C {lab_pin.sym} 20 1230 0 0 {name=l157 lab=aux_mid}
C {lab_pin.sym} -20 1260 0 0 {name=l158 lab=vbp}
C {lab_pin.sym} 20 1290 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 20 1260 0 0 {name=l160 lab=vdd}
C {pfet.sym} 200 1260 0 0 {name=Naux_upper model=pmos_slvt nfin=144 comment="self-cascode like the source"}
C {lab_pin.sym} 220 1230 0 0 {name=l161 lab=dummy}
C {lab_pin.sym} 180 1260 0 0 {name=l162 lab=vbp}
C {lab_pin.sym} 220 1290 0 0 {name=l163 lab=aux_mid}
C {lab_pin.sym} 220 1260 0 0 {name=l164 lab=vdd}
C {nfet.sym} 400 1260 0 0 {name=Nhold model=nmos_lvt nfin=80 comment="80 fins lvt: sinks 0.5 to 2.5 Icp; lvt keeps its gate above the first stage's floor"}
C {lab_pin.sym} 420 1230 0 0 {name=l165 lab=dummy}
C {lab_pin.sym} 380 1260 0 0 {name=l166 lab=amp_o}
C {lab_pin.sym} 420 1290 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 420 1260 0 0 {name=l168 lab=vss}
C {nfet.sym} 600 1260 0 0 {name=Nabias_upper model=nmos_slvt nfin=1 comment="1 fin: one 0.78 uA unit, on with cp_en low"}
C {lab_pin.sym} 620 1230 0 0 {name=l169 lab=vbpa}
C {lab_pin.sym} 580 1260 0 0 {name=l170 lab=icp}
C {lab_pin.sym} 620 1290 0 0 {name=l171 lab=abias_mid}
C {lab_pin.sym} 620 1260 0 0 {name=l172 lab=vss}
C {nfet.sym} 800 1260 0 0 {name=Nabias_lower model=nmos_rvt nfin=1 comment="self-cascode like Nref"}
C {lab_pin.sym} 820 1230 0 0 {name=l173 lab=abias_mid}
C {lab_pin.sym} 780 1260 0 0 {name=l174 lab=icp}
C {lab_pin.sym} 820 1290 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 820 1260 0 0 {name=l176 lab=vss}
C {pfet.sym} 1000 1260 0 0 {name=Nabias_diode model=pmos_slvt nfin=1 comment="1 fin: single slvt for low headroom"}
C {lab_pin.sym} 1020 1230 0 0 {name=l177 lab=vbpa}
C {lab_pin.sym} 980 1260 0 0 {name=l178 lab=vbpa}
C {lab_pin.sym} 1020 1290 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1020 1260 0 0 {name=l180 lab=vdd}
C {pfet.sym} 1200 1260 0 0 {name=Namp_tail model=pmos_slvt nfin=8 comment="8 fins: 6.2 uA tail"}
C {lab_pin.sym} 1220 1230 0 0 {name=l181 lab=amp_s}
C {lab_pin.sym} 1180 1260 0 0 {name=l182 lab=vbpa}
C {lab_pin.sym} 1220 1290 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1220 1260 0 0 {name=l184 lab=vdd}
C {pfet.sym} 1400 1260 0 0 {name=Namp_in model=pmos_slvt nfin=10 comment="10 fins, top of a stack of three: dummy sits off vctrl by the amplifier offset, which costs about 0.8 ps of static phase error a mV (more where the bias gives less pump current) through the charge on src_p and src_n. Thirty fins of area give 3.9 mV sigma for the pair; a stack keeps Vsg, and with it the headroom that Nhold needs at ss, near the 4-fin pair"}
C {lab_pin.sym} 1420 1230 0 0 {name=l185 lab=amp_o}
C {lab_pin.sym} 1380 1260 0 0 {name=l186 lab=vctrl}
C {lab_pin.sym} 1420 1290 0 0 {name=l187 lab=in_upper}
C {lab_pin.sym} 1420 1260 0 0 {name=l188 lab=vdd}
C {pfet.sym} 0 1420 0 0 {name=Namp_fb model=pmos_slvt nfin=10 comment="matches Namp_in"}
C {lab_pin.sym} 20 1390 0 0 {name=l189 lab=amp_d}
C {lab_pin.sym} -20 1420 0 0 {name=l190 lab=dummy}
C {lab_pin.sym} 20 1450 0 0 {name=l191 lab=fb_upper}
C {lab_pin.sym} 20 1420 0 0 {name=l192 lab=vdd}
C {nfet.sym} 200 1420 0 0 {name=Namp_load_d model=nmos_slvt nfin=16 comment="16 fins: mirror load, diode on the dummy side; as wide as the pair so its offset adds no more than the pair"}
C {lab_pin.sym} 220 1390 0 0 {name=l193 lab=amp_d}
C {lab_pin.sym} 180 1420 0 0 {name=l194 lab=amp_d}
C {lab_pin.sym} 220 1450 0 0 {name=l195 lab=load_d_mid}
C {lab_pin.sym} 220 1420 0 0 {name=l196 lab=vss}
C {nfet.sym} 400 1420 0 0 {name=Namp_load_d_lower model=nmos_slvt nfin=16 comment="stacked for twice the output resistance; slvt keeps the output floor low"}
C {lab_pin.sym} 420 1390 0 0 {name=l197 lab=load_d_mid}
C {lab_pin.sym} 380 1420 0 0 {name=l198 lab=amp_d}
C {lab_pin.sym} 420 1450 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 1420 0 0 {name=l200 lab=vss}
C {nfet.sym} 600 1420 0 0 {name=Namp_load model=nmos_slvt nfin=16 comment="matches Namp_load_d"}
C {lab_pin.sym} 620 1390 0 0 {name=l201 lab=amp_o}
C {lab_pin.sym} 580 1420 0 0 {name=l202 lab=amp_d}
C {lab_pin.sym} 620 1450 0 0 {name=l203 lab=load_mid}
C {lab_pin.sym} 620 1420 0 0 {name=l204 lab=vss}
C {nfet.sym} 800 1420 0 0 {name=Namp_load_lower model=nmos_slvt nfin=16 comment="matches Namp_load_d_lower"}
C {lab_pin.sym} 820 1390 0 0 {name=l205 lab=load_mid}
C {lab_pin.sym} 780 1420 0 0 {name=l206 lab=amp_d}
C {lab_pin.sym} 820 1450 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 820 1420 0 0 {name=l208 lab=vss}
C {cap.sym} 1000 1420 0 0 {name=Ccomp value=150f comment="Miller capacitor around Nhold"}
C {lab_pin.sym} 1000 1390 0 0 {name=l209 lab=amp_o}
C {lab_pin.sym} 1000 1450 0 0 {name=l210 lab=comp_z}
C {res.sym} 1200 1420 0 0 {name=Rcomp value=2k comment="moves the right-half-plane zero out"}
C {lab_pin.sym} 1200 1390 0 0 {name=l211 lab=comp_z}
C {lab_pin.sym} 1200 1450 0 0 {name=l212 lab=dummy}
C {cap.sym} 1400 1420 0 0 {name=Cdummy value=400f comment="holds dummy through short one-sided pulses, not on vctrl"}
C {lab_pin.sym} 1400 1390 0 0 {name=l213 lab=dummy}
C {lab_pin.sym} 1400 1450 0 0 {name=l214 lab=vss}
C {pfet.sym} 0 1580 0 0 {name=Namp_in_middle model=pmos_slvt nfin=10 comment="middle of the Namp_in stack"}
C {lab_pin.sym} 20 1550 0 0 {name=l300 lab=in_upper}
C {lab_pin.sym} -20 1580 0 0 {name=l301 lab=vctrl}
C {lab_pin.sym} 20 1610 0 0 {name=l302 lab=in_lower}
C {lab_pin.sym} 20 1580 0 0 {name=l303 lab=vdd}
C {pfet.sym} 200 1580 0 0 {name=Namp_in_lower model=pmos_slvt nfin=10 comment="bottom of the Namp_in stack"}
C {lab_pin.sym} 220 1550 0 0 {name=l304 lab=in_lower}
C {lab_pin.sym} 180 1580 0 0 {name=l305 lab=vctrl}
C {lab_pin.sym} 220 1610 0 0 {name=l306 lab=amp_s}
C {lab_pin.sym} 220 1580 0 0 {name=l307 lab=vdd}
C {pfet.sym} 400 1580 0 0 {name=Namp_fb_middle model=pmos_slvt nfin=10 comment="matches Namp_in_middle"}
C {lab_pin.sym} 420 1550 0 0 {name=l308 lab=fb_upper}
C {lab_pin.sym} 380 1580 0 0 {name=l309 lab=dummy}
C {lab_pin.sym} 420 1610 0 0 {name=l310 lab=fb_lower}
C {lab_pin.sym} 420 1580 0 0 {name=l311 lab=vdd}
C {pfet.sym} 600 1580 0 0 {name=Namp_fb_lower model=pmos_slvt nfin=10 comment="matches Namp_in_lower"}
C {lab_pin.sym} 620 1550 0 0 {name=l312 lab=fb_lower}
C {lab_pin.sym} 580 1580 0 0 {name=l313 lab=dummy}
C {lab_pin.sym} 620 1610 0 0 {name=l314 lab=amp_s}
C {lab_pin.sym} 620 1580 0 0 {name=l315 lab=vdd}
T {tracking: two offset pairs} -40 1700 0 0 0.3 0.3 {}
C {pfet.sym} 0 1780 0 0 {name=Ntrack_copy model=pmos_slvt nfin=5 comment="5 fins: 5 units into the tail diode"}
C {lab_pin.sym} 20 1750 0 0 {name=l215 lab=track_sw}
C {lab_pin.sym} -20 1780 0 0 {name=l216 lab=vbpa}
C {lab_pin.sym} 20 1810 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 20 1780 0 0 {name=l218 lab=vdd}
C {nfet.sym} 200 1780 0 0 {name=Ntrack_en model=nmos_slvt nfin=1 comment="1 fin: gates the tail bias, no drop in the tails"}
C {lab_pin.sym} 220 1750 0 0 {name=l219 lab=track_sw}
C {lab_pin.sym} 180 1780 0 0 {name=l220 lab=track_en}
C {lab_pin.sym} 220 1810 0 0 {name=l221 lab=tbias}
C {lab_pin.sym} 220 1780 0 0 {name=l222 lab=vss}
C {nfet.sym} 400 1780 0 0 {name=Ntrack_diode model=nmos_slvt nfin=4 comment="4 fins: sets each tail to 5/4 of a unit"}
C {lab_pin.sym} 420 1750 0 0 {name=l223 lab=tbias}
C {lab_pin.sym} 380 1780 0 0 {name=l224 lab=tbias}
C {lab_pin.sym} 420 1810 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 420 1780 0 0 {name=l226 lab=vss}
C {nfet.sym} 600 1780 0 0 {name=Ntrack_tail_lo model=nmos_slvt nfin=1 comment="tail of the pair centred below vref"}
C {lab_pin.sym} 620 1750 0 0 {name=l227 lab=pair_lo}
C {lab_pin.sym} 580 1780 0 0 {name=l228 lab=tbias}
C {lab_pin.sym} 620 1810 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 620 1780 0 0 {name=l230 lab=vss}
C {nfet.sym} 800 1780 0 0 {name=Ntrack_tail_hi model=nmos_slvt nfin=1 comment="tail of the pair centred above vref"}
C {lab_pin.sym} 820 1750 0 0 {name=l231 lab=pair_hi}
C {lab_pin.sym} 780 1780 0 0 {name=l232 lab=tbias}
C {lab_pin.sym} 820 1810 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 820 1780 0 0 {name=l234 lab=vss}
C {nfet.sym} 1000 1780 0 0 {name=Ntrack_in_lo model=nmos_slvt nfin=8 comment="8 fins against 1: offsets this pair by n Vt ln 8 below vref"}
C {lab_pin.sym} 1020 1750 0 0 {name=l235 lab=trk_a}
C {lab_pin.sym} 980 1780 0 0 {name=l236 lab=vctrl}
C {lab_pin.sym} 1020 1810 0 0 {name=l237 lab=pair_lo}
C {lab_pin.sym} 1020 1780 0 0 {name=l238 lab=vss}
C {nfet.sym} 1200 1780 0 0 {name=Ntrack_ref_lo model=nmos_slvt nfin=1 comment="1 fin: draws its share from icp"}
C {lab_pin.sym} 1220 1750 0 0 {name=l239 lab=icp}
C {lab_pin.sym} 1180 1780 0 0 {name=l240 lab=vref}
C {lab_pin.sym} 1220 1810 0 0 {name=l241 lab=pair_lo}
C {lab_pin.sym} 1220 1780 0 0 {name=l242 lab=vss}
C {nfet.sym} 1400 1780 0 0 {name=Ntrack_in_hi model=nmos_slvt nfin=1 comment="1 fin: the small side, so this pair sits above vref"}
C {lab_pin.sym} 1420 1750 0 0 {name=l243 lab=trk_a}
C {lab_pin.sym} 1380 1780 0 0 {name=l244 lab=vctrl}
C {lab_pin.sym} 1420 1810 0 0 {name=l245 lab=pair_hi}
C {lab_pin.sym} 1420 1780 0 0 {name=l246 lab=vss}
C {nfet.sym} 0 1940 0 0 {name=Ntrack_ref_hi model=nmos_slvt nfin=8 comment="8 fins: mirror image of the low pair"}
C {lab_pin.sym} 20 1910 0 0 {name=l247 lab=icp}
C {lab_pin.sym} -20 1940 0 0 {name=l248 lab=vref}
C {lab_pin.sym} 20 1970 0 0 {name=l249 lab=pair_hi}
C {lab_pin.sym} 20 1940 0 0 {name=l250 lab=vss}
C {pfet.sym} 200 1940 0 0 {name=Ntrack_pd_lower model=pmos_rvt nfin=1 comment="self-cascode so its drain sits at Nref's level"}
C {lab_pin.sym} 220 1910 0 0 {name=l251 lab=trk_mid}
C {lab_pin.sym} 180 1940 0 0 {name=l252 lab=trk_a}
C {lab_pin.sym} 220 1970 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 220 1940 0 0 {name=l254 lab=vdd}
C {pfet.sym} 400 1940 0 0 {name=Ntrack_pd_upper model=pmos_slvt nfin=1 comment="1 fin: diode for the vctrl side"}
C {lab_pin.sym} 420 1910 0 0 {name=l255 lab=trk_a}
C {lab_pin.sym} 380 1940 0 0 {name=l256 lab=trk_a}
C {lab_pin.sym} 420 1970 0 0 {name=l257 lab=trk_mid}
C {lab_pin.sym} 420 1940 0 0 {name=l258 lab=vdd}
C {pfet.sym} 600 1940 0 0 {name=Ntrack_ps_lower model=pmos_rvt nfin=1 comment="returns the vctrl-side current into icp"}
C {lab_pin.sym} 620 1910 0 0 {name=l259 lab=trks_mid}
C {lab_pin.sym} 580 1940 0 0 {name=l260 lab=trk_a}
C {lab_pin.sym} 620 1970 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 620 1940 0 0 {name=l262 lab=vdd}
C {pfet.sym} 800 1940 0 0 {name=Ntrack_ps_upper model=pmos_slvt nfin=1 comment="matches Ntrack_pd_upper"}
C {lab_pin.sym} 820 1910 0 0 {name=l263 lab=icp}
C {lab_pin.sym} 780 1940 0 0 {name=l264 lab=trk_a}
C {lab_pin.sym} 820 1970 0 0 {name=l265 lab=trks_mid}
C {lab_pin.sym} 820 1940 0 0 {name=l266 lab=vdd}
T {switch feedthrough cancellation} -40 2100 0 0 0.3 0.3 {}
C {pfet.sym} 0 2180 0 0 {name=Nup_cancel model=pmos_slvt nfin=12 comment="12 fins, half of Nup_out, driven by up: cancels its gate and channel charge on vctrl"}
C {lab_pin.sym} 20 2150 0 0 {name=l401 lab=vctrl}
C {lab_pin.sym} -20 2180 0 0 {name=l402 lab=up}
C {lab_pin.sym} 20 2210 0 0 {name=l403 lab=vctrl}
C {lab_pin.sym} 20 2180 0 0 {name=l404 lab=vdd}
C {nfet.sym} 200 2180 0 0 {name=Ndn_cancel model=nmos_slvt nfin=12 comment="12 fins, half of Ndn_out, driven by dnb"}
C {lab_pin.sym} 220 2150 0 0 {name=l405 lab=vctrl}
C {lab_pin.sym} 180 2180 0 0 {name=l406 lab=dnb}
C {lab_pin.sym} 220 2210 0 0 {name=l407 lab=vctrl}
C {lab_pin.sym} 220 2180 0 0 {name=l408 lab=vss}
C {pfet.sym} 400 2180 0 0 {name=Nup_dummy_cancel model=pmos_slvt nfin=12 comment="12 fins on dummy, driven by upb: keeps up and upb loaded alike"}
C {lab_pin.sym} 420 2150 0 0 {name=l409 lab=dummy}
C {lab_pin.sym} 380 2180 0 0 {name=l410 lab=upb}
C {lab_pin.sym} 420 2210 0 0 {name=l411 lab=dummy}
C {lab_pin.sym} 420 2180 0 0 {name=l412 lab=vdd}
C {nfet.sym} 600 2180 0 0 {name=Ndn_dummy_cancel model=nmos_slvt nfin=12 comment="12 fins on dummy, driven by dn: keeps dn and dnb loaded alike"}
C {lab_pin.sym} 620 2150 0 0 {name=l413 lab=dummy}
C {lab_pin.sym} 580 2180 0 0 {name=l414 lab=dn}
C {lab_pin.sym} 620 2210 0 0 {name=l415 lab=dummy}
C {lab_pin.sym} 620 2180 0 0 {name=l416 lab=vss}
