v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
tildar_div4.sch: TSPC divide-by-4 with switchable keepers
--------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {ipin.sym} -600 -460 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -440 0 0 {name=p2 lab=keep_en}
C {opin.sym} -600 -420 0 0 {name=p3 lab=q0}
C {opin.sym} -600 -400 0 0 {name=p4 lab=q1}
C {iopin.sym} -600 -380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p6 lab=vss}
T {---- clock input and keeper enable ----} -620 -320 0 0 0.3 0.3 {}
T {Counts on the rising clk edge. Tie keep_en high below 1.5 GHz,
so the keepers hold the dynamic nodes for up to 1.6 ns.} -620 -290 0 0 0.25 0.25 {}
C {pfet.sym} -560 -200 0 0 {name=Npck model=pmos_slvt nfin=4 comment="4 fins: drives 22 clock gate fins"}
C {lab_pin.sym} -540 -230 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -580 -200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -540 -170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -540 -200 0 0 {name=l4 lab=vdd}
C {nfet.sym} -560 -100 0 0 {name=Nnck model=nmos_slvt nfin=4 comment="4 fins: restores a reduced ring swing"}
C {lab_pin.sym} -540 -130 0 0 {name=l5 lab=ck}
C {lab_pin.sym} -580 -100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -540 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -540 -100 0 0 {name=l8 lab=vss}
C {pfet.sym} -560 100 0 0 {name=Npke model=pmos_rvt nfin=1 comment="1 fin: static enable"}
C {lab_pin.sym} -540 70 0 0 {name=l9 lab=keep_enb}
C {lab_pin.sym} -580 100 0 0 {name=l10 lab=keep_en}
C {lab_pin.sym} -540 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -540 100 0 0 {name=l12 lab=vdd}
C {nfet.sym} -560 200 0 0 {name=Nnke model=nmos_rvt nfin=1 comment="1 fin: static enable"}
C {lab_pin.sym} -540 170 0 0 {name=l13 lab=keep_enb}
C {lab_pin.sym} -580 200 0 0 {name=l14 lab=keep_en}
C {lab_pin.sym} -540 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -540 200 0 0 {name=l16 lab=vss}
T {---- flip-flop 0 (q0) ----} -300 -420 0 0 0.3 0.3 {}
C {pfet.sym} -260 -200 0 0 {name=Np1_0 model=pmos_slvt nfin=2 comment="2 fins: sets x within half a 9 GHz cycle"}
C {lab_pin.sym} -240 -230 0 0 {name=l17 lab=x0}
C {lab_pin.sym} -280 -200 0 0 {name=l18 lab=out1}
C {lab_pin.sym} -240 -170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -240 -200 0 0 {name=l20 lab=vdd}
C {nfet.sym} -260 -100 0 0 {name=Nn1_0 model=nmos_slvt nfin=2 comment="2 fins: ck next to x isolates it while ck is low"}
C {lab_pin.sym} -240 -130 0 0 {name=l21 lab=x0}
C {lab_pin.sym} -280 -100 0 0 {name=l22 lab=ck}
C {lab_pin.sym} -240 -70 0 0 {name=l23 lab=x0_stack}
C {lab_pin.sym} -240 -100 0 0 {name=l24 lab=vss}
C {nfet.sym} -260 0 0 0 {name=Nn2_0 model=nmos_slvt nfin=2 comment="2 fins: matches Nn1_0 in the stack"}
C {lab_pin.sym} -240 -30 0 0 {name=l25 lab=x0_stack}
C {lab_pin.sym} -280 0 0 0 {name=l26 lab=out1}
C {lab_pin.sym} -240 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -240 0 0 0 {name=l28 lab=vss}
C {pfet.sym} -60 -200 0 0 {name=Np2_0 model=pmos_slvt nfin=3 comment="3 fins: evaluates y on the falling ck edge"}
C {lab_pin.sym} -40 -230 0 0 {name=l29 lab=y0_stack}
C {lab_pin.sym} -80 -200 0 0 {name=l30 lab=ck}
C {lab_pin.sym} -40 -170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -40 -200 0 0 {name=l32 lab=vdd}
C {pfet.sym} -60 -100 0 0 {name=Np3_0 model=pmos_slvt nfin=3 comment="3 fins: x next to y so y never shares charge"}
C {lab_pin.sym} -40 -130 0 0 {name=l33 lab=y0}
C {lab_pin.sym} -80 -100 0 0 {name=l34 lab=x0}
C {lab_pin.sym} -40 -70 0 0 {name=l35 lab=y0_stack}
C {lab_pin.sym} -40 -100 0 0 {name=l36 lab=vdd}
C {nfet.sym} -60 0 0 0 {name=Nn3_0 model=nmos_slvt nfin=2 comment="2 fins: discharges y in the high phase"}
C {lab_pin.sym} -40 -30 0 0 {name=l37 lab=y0}
C {lab_pin.sym} -80 0 0 0 {name=l38 lab=ck}
C {lab_pin.sym} -40 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l40 lab=vss}
C {pfet.sym} 140 -200 0 0 {name=Np4_0 model=pmos_slvt nfin=4 comment="4 fins: rising output, the fb edge"}
C {lab_pin.sym} 160 -230 0 0 {name=l41 lab=out0_stack}
C {lab_pin.sym} 120 -200 0 0 {name=l42 lab=y0}
C {lab_pin.sym} 160 -170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 160 -200 0 0 {name=l44 lab=vdd}
C {pfet.sym} 140 -100 0 0 {name=Np5_0 model=pmos_slvt nfin=4 comment="4 fins: ck next to the held output"}
C {lab_pin.sym} 160 -130 0 0 {name=l45 lab=out0}
C {lab_pin.sym} 120 -100 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 160 -70 0 0 {name=l47 lab=out0_stack}
C {lab_pin.sym} 160 -100 0 0 {name=l48 lab=vdd}
C {nfet.sym} 140 0 0 0 {name=Nn4_0 model=nmos_slvt nfin=3 comment="3 fins: falling output"}
C {lab_pin.sym} 160 -30 0 0 {name=l49 lab=out0}
C {lab_pin.sym} 120 0 0 0 {name=l50 lab=y0}
C {lab_pin.sym} 160 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 160 0 0 0 {name=l52 lab=vss}
C {pfet.sym} 340 -300 0 0 {name=Np6_0 model=pmos_rvt nfin=1 comment="1 fin: keeper enable at the rail"}
C {lab_pin.sym} 360 -330 0 0 {name=l53 lab=keep_out0_p}
C {lab_pin.sym} 320 -300 0 0 {name=l54 lab=keep_enb}
C {lab_pin.sym} 360 -270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 360 -300 0 0 {name=l56 lab=vdd}
C {pfet.sym} 340 -200 0 0 {name=Np7_0 model=pmos_rvt nfin=1 comment="1 fin rvt: weak against the output stage"}
C {lab_pin.sym} 360 -230 0 0 {name=l57 lab=out0}
C {lab_pin.sym} 320 -200 0 0 {name=l58 lab=q0b}
C {lab_pin.sym} 360 -170 0 0 {name=l59 lab=keep_out0_p}
C {lab_pin.sym} 360 -200 0 0 {name=l60 lab=vdd}
C {nfet.sym} 340 -100 0 0 {name=Nn5_0 model=nmos_rvt nfin=1 comment="1 fin rvt: weak against the output stage"}
C {lab_pin.sym} 360 -130 0 0 {name=l61 lab=out0}
C {lab_pin.sym} 320 -100 0 0 {name=l62 lab=q0b}
C {lab_pin.sym} 360 -70 0 0 {name=l63 lab=keep_out0_n}
C {lab_pin.sym} 360 -100 0 0 {name=l64 lab=vss}
C {nfet.sym} 340 0 0 0 {name=Nn6_0 model=nmos_rvt nfin=1 comment="1 fin: keeper enable at the rail"}
C {lab_pin.sym} 360 -30 0 0 {name=l65 lab=keep_out0_n}
C {lab_pin.sym} 320 0 0 0 {name=l66 lab=keep_en}
C {lab_pin.sym} 360 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l68 lab=vss}
C {pfet.sym} 540 -300 0 0 {name=Np8_0 model=pmos_rvt nfin=1 comment="1 fin: keeper enable at the rail"}
C {lab_pin.sym} 560 -330 0 0 {name=l69 lab=keep_y0_p}
C {lab_pin.sym} 520 -300 0 0 {name=l70 lab=keep_enb}
C {lab_pin.sym} 560 -270 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 560 -300 0 0 {name=l72 lab=vdd}
C {pfet.sym} 540 -200 0 0 {name=Np9_0 model=pmos_rvt nfin=1 comment="1 fin rvt: holds y high while ck is low"}
C {lab_pin.sym} 560 -230 0 0 {name=l73 lab=y0}
C {lab_pin.sym} 520 -200 0 0 {name=l74 lab=out0}
C {lab_pin.sym} 560 -170 0 0 {name=l75 lab=keep_y0_p}
C {lab_pin.sym} 560 -200 0 0 {name=l76 lab=vdd}
C {nfet.sym} 540 -100 0 0 {name=Nn7_0 model=nmos_rvt nfin=1 comment="1 fin rvt: holds y low while ck is low"}
C {lab_pin.sym} 560 -130 0 0 {name=l77 lab=y0}
C {lab_pin.sym} 520 -100 0 0 {name=l78 lab=out0}
C {lab_pin.sym} 560 -70 0 0 {name=l79 lab=keep_y0_n}
C {lab_pin.sym} 560 -100 0 0 {name=l80 lab=vss}
C {nfet.sym} 540 0 0 0 {name=Nn8_0 model=nmos_rvt nfin=1 comment="1 fin: keeper enable at the rail"}
C {lab_pin.sym} 560 -30 0 0 {name=l81 lab=keep_y0_n}
C {lab_pin.sym} 520 0 0 0 {name=l82 lab=keep_en}
C {lab_pin.sym} 560 30 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l84 lab=vss}
C {pfet.sym} 740 -200 0 0 {name=Np10_0 model=pmos_slvt nfin=3 comment="3 fins: drives the buffer and the next stage"}
C {lab_pin.sym} 760 -230 0 0 {name=l85 lab=q0b}
C {lab_pin.sym} 720 -200 0 0 {name=l86 lab=out0}
C {lab_pin.sym} 760 -170 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 760 -200 0 0 {name=l88 lab=vdd}
C {nfet.sym} 740 -100 0 0 {name=Nn9_0 model=nmos_slvt nfin=3 comment="3 fins: light load on the held output"}
C {lab_pin.sym} 760 -130 0 0 {name=l89 lab=q0b}
C {lab_pin.sym} 720 -100 0 0 {name=l90 lab=out0}
C {lab_pin.sym} 760 -70 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 760 -100 0 0 {name=l92 lab=vss}
C {pfet.sym} 940 -200 0 0 {name=Np11_0 model=pmos_slvt nfin=5 comment="5 fins: second divider and PFD input"}
C {lab_pin.sym} 960 -230 0 0 {name=l93 lab=q0}
C {lab_pin.sym} 920 -200 0 0 {name=l94 lab=q0b}
C {lab_pin.sym} 960 -170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 960 -200 0 0 {name=l96 lab=vdd}
C {nfet.sym} 940 -100 0 0 {name=Nn10_0 model=nmos_slvt nfin=5 comment="5 fins: second divider and PFD input"}
C {lab_pin.sym} 960 -130 0 0 {name=l97 lab=q0}
C {lab_pin.sym} 920 -100 0 0 {name=l98 lab=q0b}
C {lab_pin.sym} 960 -70 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 960 -100 0 0 {name=l100 lab=vss}
T {---- flip-flop 1 (q1, follows q0) ----} -300 280 0 0 0.3 0.3 {}
C {pfet.sym} -260 500 0 0 {name=Np1_1 model=pmos_slvt nfin=2 comment="2 fins: sets x within half a 9 GHz cycle"}
C {lab_pin.sym} -240 470 0 0 {name=l101 lab=x1}
C {lab_pin.sym} -280 500 0 0 {name=l102 lab=q0b}
C {lab_pin.sym} -240 530 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} -240 500 0 0 {name=l104 lab=vdd}
C {nfet.sym} -260 600 0 0 {name=Nn1_1 model=nmos_slvt nfin=2 comment="2 fins: ck next to x isolates it while ck is low"}
C {lab_pin.sym} -240 570 0 0 {name=l105 lab=x1}
C {lab_pin.sym} -280 600 0 0 {name=l106 lab=ck}
C {lab_pin.sym} -240 630 0 0 {name=l107 lab=x1_stack}
C {lab_pin.sym} -240 600 0 0 {name=l108 lab=vss}
C {nfet.sym} -260 700 0 0 {name=Nn2_1 model=nmos_slvt nfin=2 comment="2 fins: matches Nn1_1 in the stack"}
C {lab_pin.sym} -240 670 0 0 {name=l109 lab=x1_stack}
C {lab_pin.sym} -280 700 0 0 {name=l110 lab=q0b}
C {lab_pin.sym} -240 730 0 0 {name=l111 lab=vss}
C {lab_pin.sym} -240 700 0 0 {name=l112 lab=vss}
C {pfet.sym} -60 500 0 0 {name=Np2_1 model=pmos_slvt nfin=3 comment="3 fins: evaluates y on the falling ck edge"}
C {lab_pin.sym} -40 470 0 0 {name=l113 lab=y1_stack}
C {lab_pin.sym} -80 500 0 0 {name=l114 lab=ck}
C {lab_pin.sym} -40 530 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} -40 500 0 0 {name=l116 lab=vdd}
C {pfet.sym} -60 600 0 0 {name=Np3_1 model=pmos_slvt nfin=3 comment="3 fins: x next to y so y never shares charge"}
C {lab_pin.sym} -40 570 0 0 {name=l117 lab=y1}
C {lab_pin.sym} -80 600 0 0 {name=l118 lab=x1}
C {lab_pin.sym} -40 630 0 0 {name=l119 lab=y1_stack}
C {lab_pin.sym} -40 600 0 0 {name=l120 lab=vdd}
C {nfet.sym} -60 700 0 0 {name=Nn3_1 model=nmos_slvt nfin=2 comment="2 fins: discharges y in the high phase"}
C {lab_pin.sym} -40 670 0 0 {name=l121 lab=y1}
C {lab_pin.sym} -80 700 0 0 {name=l122 lab=ck}
C {lab_pin.sym} -40 730 0 0 {name=l123 lab=vss}
C {lab_pin.sym} -40 700 0 0 {name=l124 lab=vss}
C {pfet.sym} 140 500 0 0 {name=Np4_1 model=pmos_slvt nfin=4 comment="4 fins: rising output, the fb edge"}
C {lab_pin.sym} 160 470 0 0 {name=l125 lab=out1_stack}
C {lab_pin.sym} 120 500 0 0 {name=l126 lab=y1}
C {lab_pin.sym} 160 530 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 160 500 0 0 {name=l128 lab=vdd}
C {pfet.sym} 140 600 0 0 {name=Np5_1 model=pmos_slvt nfin=4 comment="4 fins: ck next to the held output"}
C {lab_pin.sym} 160 570 0 0 {name=l129 lab=out1}
C {lab_pin.sym} 120 600 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 160 630 0 0 {name=l131 lab=out1_stack}
C {lab_pin.sym} 160 600 0 0 {name=l132 lab=vdd}
C {nfet.sym} 140 700 0 0 {name=Nn4_1 model=nmos_slvt nfin=3 comment="3 fins: falling output"}
C {lab_pin.sym} 160 670 0 0 {name=l133 lab=out1}
C {lab_pin.sym} 120 700 0 0 {name=l134 lab=y1}
C {lab_pin.sym} 160 730 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 160 700 0 0 {name=l136 lab=vss}
C {pfet.sym} 340 400 0 0 {name=Np6_1 model=pmos_rvt nfin=1 comment="1 fin: keeper enable at the rail"}
C {lab_pin.sym} 360 370 0 0 {name=l137 lab=keep_out1_p}
C {lab_pin.sym} 320 400 0 0 {name=l138 lab=keep_enb}
C {lab_pin.sym} 360 430 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 360 400 0 0 {name=l140 lab=vdd}
C {pfet.sym} 340 500 0 0 {name=Np7_1 model=pmos_rvt nfin=1 comment="1 fin rvt: weak against the output stage"}
C {lab_pin.sym} 360 470 0 0 {name=l141 lab=out1}
C {lab_pin.sym} 320 500 0 0 {name=l142 lab=q1b}
C {lab_pin.sym} 360 530 0 0 {name=l143 lab=keep_out1_p}
C {lab_pin.sym} 360 500 0 0 {name=l144 lab=vdd}
C {nfet.sym} 340 600 0 0 {name=Nn5_1 model=nmos_rvt nfin=1 comment="1 fin rvt: weak against the output stage"}
C {lab_pin.sym} 360 570 0 0 {name=l145 lab=out1}
C {lab_pin.sym} 320 600 0 0 {name=l146 lab=q1b}
C {lab_pin.sym} 360 630 0 0 {name=l147 lab=keep_out1_n}
C {lab_pin.sym} 360 600 0 0 {name=l148 lab=vss}
C {nfet.sym} 340 700 0 0 {name=Nn6_1 model=nmos_rvt nfin=1 comment="1 fin: keeper enable at the rail"}
C {lab_pin.sym} 360 670 0 0 {name=l149 lab=keep_out1_n}
C {lab_pin.sym} 320 700 0 0 {name=l150 lab=keep_en}
C {lab_pin.sym} 360 730 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 360 700 0 0 {name=l152 lab=vss}
C {pfet.sym} 540 400 0 0 {name=Np8_1 model=pmos_rvt nfin=1 comment="1 fin: keeper enable at the rail"}
C {lab_pin.sym} 560 370 0 0 {name=l153 lab=keep_y1_p}
C {lab_pin.sym} 520 400 0 0 {name=l154 lab=keep_enb}
C {lab_pin.sym} 560 430 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 560 400 0 0 {name=l156 lab=vdd}
C {pfet.sym} 540 500 0 0 {name=Np9_1 model=pmos_rvt nfin=1 comment="1 fin rvt: holds y high while ck is low"}
C {lab_pin.sym} 560 470 0 0 {name=l157 lab=y1}
C {lab_pin.sym} 520 500 0 0 {name=l158 lab=out1}
C {lab_pin.sym} 560 530 0 0 {name=l159 lab=keep_y1_p}
C {lab_pin.sym} 560 500 0 0 {name=l160 lab=vdd}
C {nfet.sym} 540 600 0 0 {name=Nn7_1 model=nmos_rvt nfin=1 comment="1 fin rvt: holds y low while ck is low"}
C {lab_pin.sym} 560 570 0 0 {name=l161 lab=y1}
C {lab_pin.sym} 520 600 0 0 {name=l162 lab=out1}
C {lab_pin.sym} 560 630 0 0 {name=l163 lab=keep_y1_n}
C {lab_pin.sym} 560 600 0 0 {name=l164 lab=vss}
C {nfet.sym} 540 700 0 0 {name=Nn8_1 model=nmos_rvt nfin=1 comment="1 fin: keeper enable at the rail"}
C {lab_pin.sym} 560 670 0 0 {name=l165 lab=keep_y1_n}
C {lab_pin.sym} 520 700 0 0 {name=l166 lab=keep_en}
C {lab_pin.sym} 560 730 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 560 700 0 0 {name=l168 lab=vss}
C {pfet.sym} 740 500 0 0 {name=Np10_1 model=pmos_slvt nfin=3 comment="3 fins: drives the buffer and the next stage"}
C {lab_pin.sym} 760 470 0 0 {name=l169 lab=q1b}
C {lab_pin.sym} 720 500 0 0 {name=l170 lab=out1}
C {lab_pin.sym} 760 530 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 760 500 0 0 {name=l172 lab=vdd}
C {nfet.sym} 740 600 0 0 {name=Nn9_1 model=nmos_slvt nfin=3 comment="3 fins: light load on the held output"}
C {lab_pin.sym} 760 570 0 0 {name=l173 lab=q1b}
C {lab_pin.sym} 720 600 0 0 {name=l174 lab=out1}
C {lab_pin.sym} 760 630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 760 600 0 0 {name=l176 lab=vss}
C {pfet.sym} 940 500 0 0 {name=Np11_1 model=pmos_slvt nfin=2 comment="2 fins: one logic gate"}
C {lab_pin.sym} 960 470 0 0 {name=l177 lab=q1}
C {lab_pin.sym} 920 500 0 0 {name=l178 lab=q1b}
C {lab_pin.sym} 960 530 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 960 500 0 0 {name=l180 lab=vdd}
C {nfet.sym} 940 600 0 0 {name=Nn10_1 model=nmos_slvt nfin=2 comment="2 fins: one logic gate"}
C {lab_pin.sym} 960 570 0 0 {name=l181 lab=q1}
C {lab_pin.sym} 920 600 0 0 {name=l182 lab=q1b}
C {lab_pin.sym} 960 630 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 960 600 0 0 {name=l184 lab=vss}
