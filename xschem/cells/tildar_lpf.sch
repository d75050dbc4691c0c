v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -800 -770 100 -770 {}
T {tildar_lpf.sch: loop filter with preset buffers} -800 -760 0 0 0.4 0.4 {}
L 4 -800 -730 100 -730 {}
C {iopin.sym} -800 -660 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -800 -640 0 0 {name=p2 lab=cal_en}
C {ipin.sym} -800 -620 0 0 {name=p3 lab=preset_sel1}
C {ipin.sym} -800 -600 0 0 {name=p4 lab=preset_sel0}
C {ipin.sym} -800 -580 0 0 {name=p5 lab=vpre_lo}
C {ipin.sym} -800 -560 0 0 {name=p6 lab=vpre_mid}
C {ipin.sym} -800 -540 0 0 {name=p7 lab=vpre_hi}
C {iopin.sym} -800 -520 0 0 {name=p8 lab=ilpf}
C {iopin.sym} -800 -500 0 0 {name=p9 lab=vdd}
C {iopin.sym} -800 -480 0 0 {name=p10 lab=vss}
T {control inverters} -600 -720 0 0 0.3 0.3 {}
C {pfet.sym} -600 -620 0 0 {name=Np1 model=pmos_rvt nfin=1 comment="1 fin: static control"}
C {lab_pin.sym} -580 -650 0 0 {name=l1 lab=cal_b}
C {lab_pin.sym} -620 -620 0 0 {name=l2 lab=cal_en}
C {lab_pin.sym} -580 -590 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -620 0 0 {name=l4 lab=vdd}
C {nfet.sym} -600 -500 0 0 {name=Nn1 model=nmos_rvt nfin=1 comment="1 fin: static control"}
C {lab_pin.sym} -580 -530 0 0 {name=l5 lab=cal_b}
C {lab_pin.sym} -620 -500 0 0 {name=l6 lab=cal_en}
C {lab_pin.sym} -580 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 -500 0 0 {name=l8 lab=vss}
C {pfet.sym} -450 -620 0 0 {name=Np2 model=pmos_rvt nfin=1 comment="1 fin: drives switch gates only"}
C {lab_pin.sym} -430 -650 0 0 {name=l9 lab=cal}
C {lab_pin.sym} -470 -620 0 0 {name=l10 lab=cal_b}
C {lab_pin.sym} -430 -590 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -430 -620 0 0 {name=l12 lab=vdd}
C {nfet.sym} -450 -500 0 0 {name=Nn2 model=nmos_rvt nfin=1 comment="1 fin: drives switch gates only"}
C {lab_pin.sym} -430 -530 0 0 {name=l13 lab=cal}
C {lab_pin.sym} -470 -500 0 0 {name=l14 lab=cal_b}
C {lab_pin.sym} -430 -470 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -430 -500 0 0 {name=l16 lab=vss}
C {pfet.sym} -300 -620 0 0 {name=Np3 model=pmos_rvt nfin=1 comment="1 fin: static control"}
C {lab_pin.sym} -280 -650 0 0 {name=l17 lab=sel0_b}
C {lab_pin.sym} -320 -620 0 0 {name=l18 lab=preset_sel0}
C {lab_pin.sym} -280 -590 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -280 -620 0 0 {name=l20 lab=vdd}
C {nfet.sym} -300 -500 0 0 {name=Nn3 model=nmos_rvt nfin=1 comment="1 fin: static control"}
C {lab_pin.sym} -280 -530 0 0 {name=l21 lab=sel0_b}
C {lab_pin.sym} -320 -500 0 0 {name=l22 lab=preset_sel0}
C {lab_pin.sym} -280 -470 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -280 -500 0 0 {name=l24 lab=vss}
C {pfet.sym} -150 -620 0 0 {name=Np4 model=pmos_rvt nfin=1 comment="1 fin: drives mux gates only"}
C {lab_pin.sym} -130 -650 0 0 {name=l25 lab=sel0}
C {lab_pin.sym} -170 -620 0 0 {name=l26 lab=sel0_b}
C {lab_pin.sym} -130 -590 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -130 -620 0 0 {name=l28 lab=vdd}
C {nfet.sym} -150 -500 0 0 {name=Nn4 model=nmos_rvt nfin=1 comment="1 fin: drives mux gates only"}
C {lab_pin.sym} -130 -530 0 0 {name=l29 lab=sel0}
C {lab_pin.sym} -170 -500 0 0 {name=l30 lab=sel0_b}
C {lab_pin.sym} -130 -470 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -130 -500 0 0 {name=l32 lab=vss}
C {pfet.sym} 0 -620 0 0 {name=Np5 model=pmos_rvt nfin=1 comment="1 fin: static control"}
C {lab_pin.sym} 20 -650 0 0 {name=l33 lab=sel1_b}
C {lab_pin.sym} -20 -620 0 0 {name=l34 lab=preset_sel1}
C {lab_pin.sym} 20 -590 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 -620 0 0 {name=l36 lab=vdd}
C {nfet.sym} 0 -500 0 0 {name=Nn5 model=nmos_rvt nfin=1 comment="1 fin: static control"}
C {lab_pin.sym} 20 -530 0 0 {name=l37 lab=sel1_b}
C {lab_pin.sym} -20 -500 0 0 {name=l38 lab=preset_sel1}
C {lab_pin.sym} 20 -470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 -500 0 0 {name=l40 lab=vss}
C {pfet.sym} 150 -620 0 0 {name=Np6 model=pmos_rvt nfin=1 comment="1 fin: drives mux gates only"}
C {lab_pin.sym} 170 -650 0 0 {name=l41 lab=sel1}
C {lab_pin.sym} 130 -620 0 0 {name=l42 lab=sel1_b}
C {lab_pin.sym} 170 -590 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 170 -620 0 0 {name=l44 lab=vdd}
C {nfet.sym} 150 -500 0 0 {name=Nn6 model=nmos_rvt nfin=1 comment="1 fin: drives mux gates only"}
C {lab_pin.sym} 170 -530 0 0 {name=l45 lab=sel1}
C {lab_pin.sym} 130 -500 0 0 {name=l46 lab=sel1_b}
C {lab_pin.sym} 170 -470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 170 -500 0 0 {name=l48 lab=vss}
T {preset mux, 00 mid 01 low 10 high 11 mid} -600 -360 0 0 0.3 0.3 {}
C {nfet.sym} -600 -260 0 0 {name=Nn10 model=nmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} -580 -290 0 0 {name=l49 lab=vpre_mid}
C {lab_pin.sym} -620 -260 0 0 {name=l50 lab=sel0_b}
C {lab_pin.sym} -580 -230 0 0 {name=l51 lab=mux_a}
C {lab_pin.sym} -580 -260 0 0 {name=l52 lab=vss}
C {pfet.sym} -600 -140 0 0 {name=Np10 model=pmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} -580 -170 0 0 {name=l53 lab=vpre_mid}
C {lab_pin.sym} -620 -140 0 0 {name=l54 lab=sel0}
C {lab_pin.sym} -580 -110 0 0 {name=l55 lab=mux_a}
C {lab_pin.sym} -580 -140 0 0 {name=l56 lab=vdd}
C {nfet.sym} -450 -260 0 0 {name=Nn11 model=nmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} -430 -290 0 0 {name=l57 lab=vpre_lo}
C {lab_pin.sym} -470 -260 0 0 {name=l58 lab=sel0}
C {lab_pin.sym} -430 -230 0 0 {name=l59 lab=mux_a}
C {lab_pin.sym} -430 -260 0 0 {name=l60 lab=vss}
C {pfet.sym} -450 -140 0 0 {name=Np11 model=pmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} -430 -170 0 0 {name=l61 lab=vpre_lo}
C {lab_pin.sym} -470 -140 0 0 {name=l62 lab=sel0_b}
C {lab_pin.sym} -430 -110 0 0 {name=l63 lab=mux_a}
C {lab_pin.sym} -430 -140 0 0 {name=l64 lab=vdd}
C {nfet.sym} -300 -260 0 0 {name=Nn12 model=nmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} -280 -290 0 0 {name=l65 lab=vpre_hi}
C {lab_pin.sym} -320 -260 0 0 {name=l66 lab=sel0_b}
C {lab_pin.sym} -280 -230 0 0 {name=l67 lab=mux_b}
C {lab_pin.sym} -280 -260 0 0 {name=l68 lab=vss}
C {pfet.sym} -300 -140 0 0 {name=Np12 model=pmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} -280 -170 0 0 {name=l69 lab=vpre_hi}
C {lab_pin.sym} -320 -140 0 0 {name=l70 lab=sel0}
C {lab_pin.sym} -280 -110 0 0 {name=l71 lab=mux_b}
C {lab_pin.sym} -280 -140 0 0 {name=l72 lab=vdd}
C {nfet.sym} -150 -260 0 0 {name=Nn13 model=nmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} -130 -290 0 0 {name=l73 lab=vpre_mid}
C {lab_pin.sym} -170 -260 0 0 {name=l74 lab=sel0}
C {lab_pin.sym} -130 -230 0 0 {name=l75 lab=mux_b}
C {lab_pin.sym} -130 -260 0 0 {name=l76 lab=vss}
C {pfet.sym} -150 -140 0 0 {name=Np13 model=pmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} -130 -170 0 0 {name=l77 lab=vpre_mid}
C {lab_pin.sym} -170 -140 0 0 {name=l78 lab=sel0_b}
C {lab_pin.sym} -130 -110 0 0 {name=l79 lab=mux_b}
C {lab_pin.sym} -130 -140 0 0 {name=l80 lab=vdd}
C {nfet.sym} 0 -260 0 0 {name=Nn14 model=nmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} 20 -290 0 0 {name=l81 lab=mux_a}
C {lab_pin.sym} -20 -260 0 0 {name=l82 lab=sel1_b}
C {lab_pin.sym} 20 -230 0 0 {name=l83 lab=vsel}
C {lab_pin.sym} 20 -260 0 0 {name=l84 lab=vss}
C {pfet.sym} 0 -140 0 0 {name=Np14 model=pmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} 20 -170 0 0 {name=l85 lab=mux_a}
C {lab_pin.sym} -20 -140 0 0 {name=l86 lab=sel1}
C {lab_pin.sym} 20 -110 0 0 {name=l87 lab=vsel}
C {lab_pin.sym} 20 -140 0 0 {name=l88 lab=vdd}
C {nfet.sym} 150 -260 0 0 {name=Nn15 model=nmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} 170 -290 0 0 {name=l89 lab=mux_b}
C {lab_pin.sym} 130 -260 0 0 {name=l90 lab=sel1}
C {lab_pin.sym} 170 -230 0 0 {name=l91 lab=vsel}
C {lab_pin.sym} 170 -260 0 0 {name=l92 lab=vss}
C {pfet.sym} 150 -140 0 0 {name=Np15 model=pmos_lvt nfin=2 comment="2 fins: drives a gate, low leakage"}
C {lab_pin.sym} 170 -170 0 0 {name=l93 lab=mux_b}
C {lab_pin.sym} 130 -140 0 0 {name=l94 lab=sel1_b}
C {lab_pin.sym} 170 -110 0 0 {name=l95 lab=vsel}
C {lab_pin.sym} 170 -140 0 0 {name=l96 lab=vdd}
T {buffer bias} 350 -720 0 0 0.3 0.3 {}
C {nfet.sym} 350 -620 0 0 {name=Nn20 model=nmos_lvt nfin=2 comment="2 fins: receiving diode for 10 uA"}
C {lab_pin.sym} 370 -650 0 0 {name=l97 lab=ilpf}
C {lab_pin.sym} 330 -620 0 0 {name=l98 lab=ilpf}
C {lab_pin.sym} 370 -590 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 370 -620 0 0 {name=l100 lab=vss}
C {nfet.sym} 500 -620 0 0 {name=Nn21 model=nmos_lvt nfin=2 comment="2 fins: 1:1 copy of Nn20"}
C {lab_pin.sym} 520 -650 0 0 {name=l101 lab=pbias}
C {lab_pin.sym} 480 -620 0 0 {name=l102 lab=ilpf}
C {lab_pin.sym} 520 -590 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 520 -620 0 0 {name=l104 lab=vss}
C {pfet.sym} 650 -620 0 0 {name=Np22 model=pmos_slvt nfin=4 comment="4 fins: tail reference, slvt for headroom"}
C {lab_pin.sym} 670 -650 0 0 {name=l105 lab=pbias}
C {lab_pin.sym} 630 -620 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 670 -590 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 670 -620 0 0 {name=l108 lab=vdd}
T {buffer a} -600 -140 0 0 0.3 0.3 {}
C {pfet.sym} -450 -40 0 0 {name=Np30 model=pmos_slvt nfin=4 comment="4 fins: 10 uA tail"}
C {lab_pin.sym} -430 -70 0 0 {name=l109 lab=a_tail}
C {lab_pin.sym} -470 -40 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} -430 -10 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} -430 -40 0 0 {name=l112 lab=vdd}
C {pfet.sym} -600 80 0 0 {name=Np31 model=pmos_slvt nfin=16 comment="16 fins: weak inversion, low Vsg at the high preset"}
C {lab_pin.sym} -580 50 0 0 {name=l113 lab=a_sa}
C {lab_pin.sym} -620 80 0 0 {name=l114 lab=drive}
C {lab_pin.sym} -580 110 0 0 {name=l115 lab=a_tail}
C {lab_pin.sym} -580 80 0 0 {name=l116 lab=vdd}
C {pfet.sym} -600 200 0 0 {name=Np32 model=pmos_slvt nfin=16 comment="16 fins: stacked for output resistance"}
C {lab_pin.sym} -580 170 0 0 {name=l117 lab=a_da}
C {lab_pin.sym} -620 200 0 0 {name=l118 lab=drive}
C {lab_pin.sym} -580 230 0 0 {name=l119 lab=a_sa}
C {lab_pin.sym} -580 200 0 0 {name=l120 lab=vdd}
C {pfet.sym} -300 80 0 0 {name=Np33 model=pmos_slvt nfin=16 comment="16 fins: matched to Np31"}
C {lab_pin.sym} -280 50 0 0 {name=l121 lab=a_sb}
C {lab_pin.sym} -320 80 0 0 {name=l122 lab=vsel}
C {lab_pin.sym} -280 110 0 0 {name=l123 lab=a_tail}
C {lab_pin.sym} -280 80 0 0 {name=l124 lab=vdd}
C {pfet.sym} -300 200 0 0 {name=Np34 model=pmos_slvt nfin=16 comment="16 fins: matched to Np32"}
C {lab_pin.sym} -280 170 0 0 {name=l125 lab=a_o1}
C {lab_pin.sym} -320 200 0 0 {name=l126 lab=vsel}
C {lab_pin.sym} -280 230 0 0 {name=l127 lab=a_sb}
C {lab_pin.sym} -280 200 0 0 {name=l128 lab=vdd}
C {nfet.sym} -600 320 0 0 {name=Nn35 model=nmos_slvt nfin=4 comment="4 fins: load diode, stacked"}
C {lab_pin.sym} -580 290 0 0 {name=l129 lab=a_da}
C {lab_pin.sym} -620 320 0 0 {name=l130 lab=a_da}
C {lab_pin.sym} -580 350 0 0 {name=l131 lab=a_ma}
C {lab_pin.sym} -580 320 0 0 {name=l132 lab=vss}
C {nfet.sym} -600 440 0 0 {name=Nn36 model=nmos_slvt nfin=4 comment="4 fins: load diode, stacked"}
C {lab_pin.sym} -580 410 0 0 {name=l133 lab=a_ma}
C {lab_pin.sym} -620 440 0 0 {name=l134 lab=a_da}
C {lab_pin.sym} -580 470 0 0 {name=l135 lab=vss}
C {lab_pin.sym} -580 440 0 0 {name=l136 lab=vss}
C {nfet.sym} -300 320 0 0 {name=Nn37 model=nmos_slvt nfin=4 comment="4 fins: matched to Nn35"}
C {lab_pin.sym} -280 290 0 0 {name=l137 lab=a_o1}
C {lab_pin.sym} -320 320 0 0 {name=l138 lab=a_da}
C {lab_pin.sym} -280 350 0 0 {name=l139 lab=a_mb}
C {lab_pin.sym} -280 320 0 0 {name=l140 lab=vss}
C {nfet.sym} -300 440 0 0 {name=Nn38 model=nmos_slvt nfin=4 comment="4 fins: matched to Nn36"}
C {lab_pin.sym} -280 410 0 0 {name=l141 lab=a_mb}
C {lab_pin.sym} -320 440 0 0 {name=l142 lab=a_da}
C {lab_pin.sym} -280 470 0 0 {name=l143 lab=vss}
C {lab_pin.sym} -280 440 0 0 {name=l144 lab=vss}
C {pfet.sym} -100 -40 0 0 {name=Np39 model=pmos_slvt nfin=8 comment="8 fins: 20 uA second stage"}
C {lab_pin.sym} -80 -70 0 0 {name=l145 lab=drive}
C {lab_pin.sym} -120 -40 0 0 {name=l146 lab=pbias}
C {lab_pin.sym} -80 -10 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} -80 -40 0 0 {name=l148 lab=vdd}
C {nfet.sym} -100 320 0 0 {name=Nn40 model=nmos_slvt nfin=16 comment="16 fins: same density as the load, no systematic offset"}
C {lab_pin.sym} -80 290 0 0 {name=l149 lab=drive}
C {lab_pin.sym} -120 320 0 0 {name=l150 lab=a_o1}
C {lab_pin.sym} -80 350 0 0 {name=l151 lab=a_cs}
C {lab_pin.sym} -80 320 0 0 {name=l152 lab=vss}
C {nfet.sym} -100 440 0 0 {name=Nn41 model=nmos_slvt nfin=16 comment="16 fins: stacked like the load"}
C {lab_pin.sym} -80 410 0 0 {name=l153 lab=a_cs}
C {lab_pin.sym} -120 440 0 0 {name=l154 lab=a_o1}
C {lab_pin.sym} -80 470 0 0 {name=l155 lab=vss}
C {lab_pin.sym} -80 440 0 0 {name=l156 lab=vss}
C {cap.sym} 80 110 0 0 {name=Ca value=100f comment="Miller, smallest value without ringing at ss"}
C {lab_pin.sym} 80 80 0 0 {name=l157 lab=drive}
C {lab_pin.sym} 80 140 0 0 {name=l158 lab=a_z}
C {res.sym} 80 260 0 0 {name=Ra value=2k comment="near 1/gm of the second stage"}
C {lab_pin.sym} 80 230 0 0 {name=l159 lab=a_z}
C {lab_pin.sym} 80 290 0 0 {name=l160 lab=a_o1}
T {buffer b, C1 parked at the selected preset} -600 520 0 0 0.3 0.3 {}
C {pfet.sym} -450 620 0 0 {name=Np50 model=pmos_slvt nfin=2 comment="2 fins: 5 uA tail, C1 needs no speed"}
C {lab_pin.sym} -430 590 0 0 {name=l161 lab=b_tail}
C {lab_pin.sym} -470 620 0 0 {name=l162 lab=pbias}
C {lab_pin.sym} -430 650 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} -430 620 0 0 {name=l164 lab=vdd}
C {pfet.sym} -600 740 0 0 {name=Np51 model=pmos_slvt nfin=16 comment="16 fins: weak inversion, low Vsg at the high preset"}
C {lab_pin.sym} -580 710 0 0 {name=l165 lab=b_sa}
C {lab_pin.sym} -620 740 0 0 {name=l166 lab=park}
C {lab_pin.sym} -580 770 0 0 {name=l167 lab=b_tail}
C {lab_pin.sym} -580 740 0 0 {name=l168 lab=vdd}
C {pfet.sym} -600 860 0 0 {name=Np52 model=pmos_slvt nfin=16 comment="16 fins: stacked for output resistance"}
C {lab_pin.sym} -580 830 0 0 {name=l169 lab=b_da}
C {lab_pin.sym} -620 860 0 0 {name=l170 lab=park}
C {lab_pin.sym} -580 890 0 0 {name=l171 lab=b_sa}
C {lab_pin.sym} -580 860 0 0 {name=l172 lab=vdd}
C {pfet.sym} -300 740 0 0 {name=Np53 model=pmos_slvt nfin=16 comment="16 fins: matched to Np51; on vsel, so C1 parks at the selected preset and the loop closes from it"}
C {lab_pin.sym} -280 710 0 0 {name=l173 lab=b_sb}
C {lab_pin.sym} -320 740 0 0 {name=l174 lab=vsel}
C {lab_pin.sym} -280 770 0 0 {name=l175 lab=b_tail}
C {lab_pin.sym} -280 740 0 0 {name=l176 lab=vdd}
C {pfet.sym} -300 860 0 0 {name=Np54 model=pmos_slvt nfin=16 comment="16 fins: matched to Np52"}
C {lab_pin.sym} -280 830 0 0 {name=l177 lab=b_o1}
C {lab_pin.sym} -320 860 0 0 {name=l178 lab=vsel}
C {lab_pin.sym} -280 890 0 0 {name=l179 lab=b_sb}
C {lab_pin.sym} -280 860 0 0 {name=l180 lab=vdd}
C {nfet.sym} -600 980 0 0 {name=Nn55 model=nmos_slvt nfin=4 comment="4 fins: load diode, stacked"}
C {lab_pin.sym} -580 950 0 0 {name=l181 lab=b_da}
C {lab_pin.sym} -620 980 0 0 {name=l182 lab=b_da}
C {lab_pin.sym} -580 1010 0 0 {name=l183 lab=b_ma}
C {lab_pin.sym} -580 980 0 0 {name=l184 lab=vss}
C {nfet.sym} -600 1100 0 0 {name=Nn56 model=nmos_slvt nfin=4 comment="4 fins: load diode, stacked"}
C {lab_pin.sym} -580 1070 0 0 {name=l185 lab=b_ma}
C {lab_pin.sym} -620 1100 0 0 {name=l186 lab=b_da}
C {lab_pin.sym} -580 1130 0 0 {name=l187 lab=vss}
C {lab_pin.sym} -580 1100 0 0 {name=l188 lab=vss}
C {nfet.sym} -300 980 0 0 {name=Nn57 model=nmos_slvt nfin=4 comment="4 fins: matched to Nn55"}
C {lab_pin.sym} -280 950 0 0 {name=l189 lab=b_o1}
C {lab_pin.sym} -320 980 0 0 {name=l190 lab=b_da}
C {lab_pin.sym} -280 1010 0 0 {name=l191 lab=b_mb}
C {lab_pin.sym} -280 980 0 0 {name=l192 lab=vss}
C {nfet.sym} -300 1100 0 0 {name=Nn58 model=nmos_slvt nfin=4 comment="4 fins: matched to Nn56"}
C {lab_pin.sym} -280 1070 0 0 {name=l193 lab=b_mb}
C {lab_pin.sym} -320 1100 0 0 {name=l194 lab=b_da}
C {lab_pin.sym} -280 1130 0 0 {name=l195 lab=vss}
C {lab_pin.sym} -280 1100 0 0 {name=l196 lab=vss}
C {pfet.sym} -100 620 0 0 {name=Np59 model=pmos_slvt nfin=4 comment="4 fins: 10 uA second stage"}
C {lab_pin.sym} -80 590 0 0 {name=l197 lab=park}
C {lab_pin.sym} -120 620 0 0 {name=l198 lab=pbias}
C {lab_pin.sym} -80 650 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} -80 620 0 0 {name=l200 lab=vdd}
C {nfet.sym} -100 980 0 0 {name=Nn60 model=nmos_slvt nfin=16 comment="16 fins: same density as the load, no systematic offset"}
C {lab_pin.sym} -80 950 0 0 {name=l201 lab=park}
C {lab_pin.sym} -120 980 0 0 {name=l202 lab=b_o1}
C {lab_pin.sym} -80 1010 0 0 {name=l203 lab=b_cs}
C {lab_pin.sym} -80 980 0 0 {name=l204 lab=vss}
C {nfet.sym} -100 1100 0 0 {name=Nn61 model=nmos_slvt nfin=16 comment="16 fins: stacked like the load"}
C {lab_pin.sym} -80 1070 0 0 {name=l205 lab=b_cs}
C {lab_pin.sym} -120 1100 0 0 {name=l206 lab=b_o1}
C {lab_pin.sym} -80 1130 0 0 {name=l207 lab=vss}
C {lab_pin.sym} -80 1100 0 0 {name=l208 lab=vss}
C {cap.sym} 80 770 0 0 {name=Cb value=100f comment="Miller, smallest value without ringing at ss"}
C {lab_pin.sym} 80 740 0 0 {name=l209 lab=park}
C {lab_pin.sym} 80 800 0 0 {name=l210 lab=b_z}
C {res.sym} 80 920 0 0 {name=Rb value=2k comment="near 1/gm of the second stage"}
C {lab_pin.sym} 80 890 0 0 {name=l211 lab=b_z}
C {lab_pin.sym} 80 950 0 0 {name=l212 lab=b_o1}
T {filter and switches} 350 -360 0 0 0.3 0.3 {}
C {nfet.sym} 350 -260 0 0 {name=Nn70 model=nmos_lvt nfin=16 comment="16 fins: holds vctrl within 3 mV of the preset while the idle pump switches"}
C {lab_pin.sym} 370 -290 0 0 {name=l213 lab=drive}
C {lab_pin.sym} 330 -260 0 0 {name=l214 lab=cal}
C {lab_pin.sym} 370 -230 0 0 {name=l215 lab=vctrl}
C {lab_pin.sym} 370 -260 0 0 {name=l216 lab=vss}
C {pfet.sym} 350 -140 0 0 {name=Np70 model=pmos_lvt nfin=16 comment="16 fins: holds vctrl within 3 mV of the preset while the idle pump switches"}
C {lab_pin.sym} 370 -170 0 0 {name=l217 lab=drive}
C {lab_pin.sym} 330 -140 0 0 {name=l218 lab=cal_b}
C {lab_pin.sym} 370 -110 0 0 {name=l219 lab=vctrl}
C {lab_pin.sym} 370 -140 0 0 {name=l220 lab=vdd}
C {nfet.sym} 500 -260 0 0 {name=Nn71 model=nmos_lvt nfin=2 comment="2 fins: in series with R2, size irrelevant"}
C {lab_pin.sym} 520 -290 0 0 {name=l221 lab=park}
C {lab_pin.sym} 480 -260 0 0 {name=l222 lab=cal}
C {lab_pin.sym} 520 -230 0 0 {name=l223 lab=park_r}
C {lab_pin.sym} 520 -260 0 0 {name=l224 lab=vss}
C {pfet.sym} 500 -140 0 0 {name=Np71 model=pmos_lvt nfin=2 comment="2 fins: in series with R2, size irrelevant"}
C {lab_pin.sym} 520 -170 0 0 {name=l225 lab=park}
C {lab_pin.sym} 480 -140 0 0 {name=l226 lab=cal_b}
C {lab_pin.sym} 520 -110 0 0 {name=l227 lab=park_r}
C {lab_pin.sym} 520 -140 0 0 {name=l228 lab=vdd}
C {nfet.sym} 650 -260 0 0 {name=Nn72 model=nmos_lvt nfin=16 comment="16 fins: Ron taken out of R1"}
C {lab_pin.sym} 670 -290 0 0 {name=l229 lab=node_r}
C {lab_pin.sym} 630 -260 0 0 {name=l230 lab=cal_b}
C {lab_pin.sym} 670 -230 0 0 {name=l231 lab=node_c1}
C {lab_pin.sym} 670 -260 0 0 {name=l232 lab=vss}
C {pfet.sym} 650 -140 0 0 {name=Np72 model=pmos_lvt nfin=16 comment="16 fins: Ron taken out of R1"}
C {lab_pin.sym} 670 -170 0 0 {name=l233 lab=node_r}
C {lab_pin.sym} 630 -140 0 0 {name=l234 lab=cal}
C {lab_pin.sym} 670 -110 0 0 {name=l235 lab=node_c1}
C {lab_pin.sym} 670 -140 0 0 {name=l236 lab=vdd}
C {res.sym} 800 -230 0 0 {name=R1 value=4.5k comment="5k less the switch on-resistance at centre"}
C {lab_pin.sym} 800 -260 0 0 {name=l237 lab=vctrl}
C {lab_pin.sym} 800 -200 0 0 {name=l238 lab=node_r}
C {res.sym} 800 -80 0 0 {name=R2 value=10k comment="isolates buffer b from C1"}
C {lab_pin.sym} 800 -110 0 0 {name=l239 lab=park_r}
C {lab_pin.sym} 800 -50 0 0 {name=l240 lab=node_c1}
C {cap.sym} 950 -230 0 0 {name=C1 value=7.2p comment="zero at 4.4 MHz with 5k"}
C {lab_pin.sym} 950 -260 0 0 {name=l241 lab=node_c1}
C {lab_pin.sym} 950 -200 0 0 {name=l242 lab=vss}
C {cap.sym} 950 -80 0 0 {name=C2 value=106f comment="115 fF less the 9.0 fF of vctrl parasitics at tt"}
C {lab_pin.sym} 950 -110 0 0 {name=l243 lab=vctrl}
C {lab_pin.sym} 950 -50 0 0 {name=l244 lab=vss}
