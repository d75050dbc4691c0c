v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tildar_pfd.sch: pass-transistor PFD with NAND reset} -400 -520 0 0 0.4 0.4 {}
T {The pass device joins the slave to the armed master on the clock edge.} 200 -460 0 0 0.25 0.25 {}
T {s_rstb clears both slaves, and m_rst clears the masters one inverter later, so the} 200 -435 0 0 0.25 0.25 {}
T {slave reset always leads. Reset loop: NAND, slave pull-up, output inverter.} 200 -410 0 0 0.25 0.25 {}
T {s_rstb also opens each slave's pass path. ref2 is a short doubler pulse and fb a half-period level,} 200 -385 0 0 0.25 0.25 {}
T {so without the cut the up slave fought the pass path in reset only at small phase errors.} 200 -360 0 0 0.25 0.25 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=ref2}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -420 0 0 {name=p3 lab=up}
C {opin.sym} -400 -400 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -380 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -360 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
T {up flip-flop (ref2)} -40 -380 0 0 0.3 0.3 {}
C {pfet.sym} 0 -300 0 0 {name=Np_up_clock model=pmos_slvt nfin=1 comment="1 fin: master recharges while the clock is low, half a period is plenty"}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=stack_up}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ref2}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 -300 0 0 {name=Np_up_mrst model=pmos_slvt nfin=1 comment="1 fin: in series, so master reset never fights the recharge"}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=master_up}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=m_rst}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=stack_up}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 -300 0 0 {name=Nn_up_mrst model=nmos_slvt nfin=2 comment="2 fins: clears the master within the reset pulse"}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=master_up}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=m_rst}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vss}
C {pfet.sym} 600 -300 0 0 {name=Np_up_arm model=pmos_slvt nfin=2 comment="2 fins: drives arm high after master reset"}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=arm_upb}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=master_up}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 -300 0 0 {name=Nn_up_arm model=nmos_slvt nfin=8 comment="8 fins: sinks the slave through the cut and pass devices, clk-to-out path"}
C {lab_pin.sym} 820 -330 0 0 {name=l17 lab=arm_upb}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=master_up}
C {lab_pin.sym} 820 -270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 -300 0 0 {name=Nn_up_pass model=nmos_slvt nfin=6 comment="6 fins: joins the armed master to the slave on the clock edge"}
C {lab_pin.sym} 1020 -330 0 0 {name=l21 lab=pass_up}
C {lab_pin.sym} 980 -300 0 0 {name=l22 lab=ref2}
C {lab_pin.sym} 1020 -270 0 0 {name=l23 lab=arm_upb}
C {lab_pin.sym} 1020 -300 0 0 {name=l24 lab=vss}
C {pfet.sym} 1200 -300 0 0 {name=Np_up_srst model=pmos_slvt nfin=6 comment="6 fins: slave reset; with the pass path cut it has nothing to fight"}
C {lab_pin.sym} 1220 -330 0 0 {name=l25 lab=slave_upb}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 lab=s_rstb}
C {lab_pin.sym} 1220 -270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l28 lab=vdd}
C {pfet.sym} 1400 -300 0 0 {name=Np_up_keep model=pmos_rvt nfin=1 comment="1 fin rvt: weak keeper, yields to the pass path on the clock edge"}
C {lab_pin.sym} 1420 -330 0 0 {name=l29 lab=slave_upb}
C {lab_pin.sym} 1380 -300 0 0 {name=l30 lab=up}
C {lab_pin.sym} 1420 -270 0 0 {name=l31 lab=keep_up}
C {lab_pin.sym} 1420 -300 0 0 {name=l32 lab=vdd}
C {pfet.sym} 0 -140 0 0 {name=Np_up_keep2 model=pmos_rvt nfin=1 comment="1 fin rvt: stacked with Np_up_keep for a weaker keeper"}
C {lab_pin.sym} 20 -170 0 0 {name=l33 lab=keep_up}
C {lab_pin.sym} -20 -140 0 0 {name=l34 lab=up}
C {lab_pin.sym} 20 -110 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 -140 0 0 {name=l36 lab=vdd}
C {nfet.sym} 200 -140 0 0 {name=Nn_up_keep model=nmos_rvt nfin=1 comment="1 fin rvt: holds the slave low while the other input is awaited"}
C {lab_pin.sym} 220 -170 0 0 {name=l37 lab=slave_upb}
C {lab_pin.sym} 180 -140 0 0 {name=l38 lab=up}
C {lab_pin.sym} 220 -110 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 -140 0 0 {name=l40 lab=vss}
C {pfet.sym} 400 -140 0 0 {name=Np_up_delay model=pmos_slvt nfin=2 comment="2 fins, always on: delays up to line up with upb"}
C {lab_pin.sym} 420 -170 0 0 {name=l41 lab=delay_upb}
C {lab_pin.sym} 380 -140 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 420 -110 0 0 {name=l43 lab=slave_upb}
C {lab_pin.sym} 420 -140 0 0 {name=l44 lab=vdd}
C {nfet.sym} 600 -140 0 0 {name=Nn_up_delay model=nmos_slvt nfin=2 comment="2 fins, always on: pairs with Np_up_delay"}
C {lab_pin.sym} 620 -170 0 0 {name=l45 lab=delay_upb}
C {lab_pin.sym} 580 -140 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 -110 0 0 {name=l47 lab=slave_upb}
C {lab_pin.sym} 620 -140 0 0 {name=l48 lab=vss}
C {pfet.sym} 800 -140 0 0 {name=Np_up_drive model=pmos_slvt nfin=6 comment="6 fins: pump switch gate, NAND input, keeper and wire"}
C {lab_pin.sym} 820 -170 0 0 {name=l49 lab=up}
C {lab_pin.sym} 780 -140 0 0 {name=l50 lab=delay_upb}
C {lab_pin.sym} 820 -110 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 -140 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1000 -140 0 0 {name=Nn_up_drive model=nmos_slvt nfin=6 comment="6 fins: pairs with Np_up_drive"}
C {lab_pin.sym} 1020 -170 0 0 {name=l53 lab=up}
C {lab_pin.sym} 980 -140 0 0 {name=l54 lab=delay_upb}
C {lab_pin.sym} 1020 -110 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 -140 0 0 {name=l56 lab=vss}
C {pfet.sym} 1200 -140 0 0 {name=Np_up_inner model=pmos_slvt nfin=3 comment="3 fins: drives only the upb driver"}
C {lab_pin.sym} 1220 -170 0 0 {name=l57 lab=inner_up}
C {lab_pin.sym} 1180 -140 0 0 {name=l58 lab=slave_upb}
C {lab_pin.sym} 1220 -110 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 -140 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1400 -140 0 0 {name=Nn_up_inner model=nmos_slvt nfin=3 comment="3 fins: pairs with Np_up_inner"}
C {lab_pin.sym} 1420 -170 0 0 {name=l61 lab=inner_up}
C {lab_pin.sym} 1380 -140 0 0 {name=l62 lab=slave_upb}
C {lab_pin.sym} 1420 -110 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 -140 0 0 {name=l64 lab=vss}
C {pfet.sym} 0 20 0 0 {name=Np_upb_drive model=pmos_slvt nfin=6 comment="6 fins: same drive as the up driver"}
C {lab_pin.sym} 20 -10 0 0 {name=l65 lab=upb}
C {lab_pin.sym} -20 20 0 0 {name=l66 lab=inner_up}
C {lab_pin.sym} 20 50 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 20 0 0 {name=l68 lab=vdd}
C {nfet.sym} 200 20 0 0 {name=Nn_upb_drive model=nmos_slvt nfin=6 comment="6 fins: pairs with Np_upb_drive"}
C {lab_pin.sym} 220 -10 0 0 {name=l69 lab=upb}
C {lab_pin.sym} 180 20 0 0 {name=l70 lab=inner_up}
C {lab_pin.sym} 220 50 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 20 0 0 {name=l72 lab=vss}
C {nfet.sym} 400 20 0 0 {name=Nn_up_cut model=nmos_slvt nfin=6 comment="6 fins: s_rstb opens the pass path, so the reset time does not follow the ref2 level"}
C {lab_pin.sym} 420 -10 0 0 {name=l301 lab=slave_upb}
C {lab_pin.sym} 380 20 0 0 {name=l302 lab=s_rstb}
C {lab_pin.sym} 420 50 0 0 {name=l303 lab=pass_up}
C {lab_pin.sym} 420 20 0 0 {name=l304 lab=vss}
T {dn flip-flop (fb)} -40 300 0 0 0.3 0.3 {}
C {pfet.sym} 0 380 0 0 {name=Np_dn_clock model=pmos_slvt nfin=1 comment="1 fin: master recharges while the clock is low, half a period is plenty"}
C {lab_pin.sym} 20 350 0 0 {name=l73 lab=stack_dn}
C {lab_pin.sym} -20 380 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 20 410 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 380 0 0 {name=l76 lab=vdd}
C {pfet.sym} 200 380 0 0 {name=Np_dn_mrst model=pmos_slvt nfin=1 comment="1 fin: in series, so master reset never fights the recharge"}
C {lab_pin.sym} 220 350 0 0 {name=l77 lab=master_dn}
C {lab_pin.sym} 180 380 0 0 {name=l78 lab=m_rst}
C {lab_pin.sym} 220 410 0 0 {name=l79 lab=stack_dn}
C {lab_pin.sym} 220 380 0 0 {name=l80 lab=vdd}
C {nfet.sym} 400 380 0 0 {name=Nn_dn_mrst model=nmos_slvt nfin=2 comment="2 fins: clears the master within the reset pulse"}
C {lab_pin.sym} 420 350 0 0 {name=l81 lab=master_dn}
C {lab_pin.sym} 380 380 0 0 {name=l82 lab=m_rst}
C {lab_pin.sym} 420 410 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 420 380 0 0 {name=l84 lab=vss}
C {pfet.sym} 600 380 0 0 {name=Np_dn_arm model=pmos_slvt nfin=2 comment="2 fins: drives arm high after master reset"}
C {lab_pin.sym} 620 350 0 0 {name=l85 lab=arm_dnb}
C {lab_pin.sym} 580 380 0 0 {name=l86 lab=master_dn}
C {lab_pin.sym} 620 410 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 620 380 0 0 {name=l88 lab=vdd}
C {nfet.sym} 800 380 0 0 {name=Nn_dn_arm model=nmos_slvt nfin=8 comment="8 fins: sinks the slave through the cut and pass devices, clk-to-out path"}
C {lab_pin.sym} 820 350 0 0 {name=l89 lab=arm_dnb}
C {lab_pin.sym} 780 380 0 0 {name=l90 lab=master_dn}
C {lab_pin.sym} 820 410 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 380 0 0 {name=l92 lab=vss}
C {nfet.sym} 1000 380 0 0 {name=Nn_dn_pass model=nmos_slvt nfin=6 comment="6 fins: joins the armed master to the slave on the clock edge"}
C {lab_pin.sym} 1020 350 0 0 {name=l93 lab=pass_dn}
C {lab_pin.sym} 980 380 0 0 {name=l94 lab=fb}
C {lab_pin.sym} 1020 410 0 0 {name=l95 lab=arm_dnb}
C {lab_pin.sym} 1020 380 0 0 {name=l96 lab=vss}
C {pfet.sym} 1200 380 0 0 {name=Np_dn_srst model=pmos_slvt nfin=6 comment="6 fins: slave reset; with the pass path cut it has nothing to fight"}
C {lab_pin.sym} 1220 350 0 0 {name=l97 lab=slave_dnb}
C {lab_pin.sym} 1180 380 0 0 {name=l98 lab=s_rstb}
C {lab_pin.sym} 1220 410 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 380 0 0 {name=l100 lab=vdd}
C {pfet.sym} 1400 380 0 0 {name=Np_dn_keep model=pmos_rvt nfin=1 comment="1 fin rvt: weak keeper, yields to the pass path on the clock edge"}
C {lab_pin.sym} 1420 350 0 0 {name=l101 lab=slave_dnb}
C {lab_pin.sym} 1380 380 0 0 {name=l102 lab=dn}
C {lab_pin.sym} 1420 410 0 0 {name=l103 lab=keep_dn}
C {lab_pin.sym} 1420 380 0 0 {name=l104 lab=vdd}
C {pfet.sym} 0 540 0 0 {name=Np_dn_keep2 model=pmos_rvt nfin=1 comment="1 fin rvt: stacked with Np_dn_keep for a weaker keeper"}
C {lab_pin.sym} 20 510 0 0 {name=l105 lab=keep_dn}
C {lab_pin.sym} -20 540 0 0 {name=l106 lab=dn}
C {lab_pin.sym} 20 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 540 0 0 {name=l108 lab=vdd}
C {nfet.sym} 200 540 0 0 {name=Nn_dn_keep model=nmos_rvt nfin=1 comment="1 fin rvt: holds the slave low while the other input is awaited"}
C {lab_pin.sym} 220 510 0 0 {name=l109 lab=slave_dnb}
C {lab_pin.sym} 180 540 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 220 570 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 220 540 0 0 {name=l112 lab=vss}
C {pfet.sym} 400 540 0 0 {name=Np_dn_delay model=pmos_slvt nfin=2 comment="2 fins, always on: delays dn to line up with dnb"}
C {lab_pin.sym} 420 510 0 0 {name=l113 lab=delay_dnb}
C {lab_pin.sym} 380 540 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l115 lab=slave_dnb}
C {lab_pin.sym} 420 540 0 0 {name=l116 lab=vdd}
C {nfet.sym} 600 540 0 0 {name=Nn_dn_delay model=nmos_slvt nfin=2 comment="2 fins, always on: pairs with Np_dn_delay"}
C {lab_pin.sym} 620 510 0 0 {name=l117 lab=delay_dnb}
C {lab_pin.sym} 580 540 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 620 570 0 0 {name=l119 lab=slave_dnb}
C {lab_pin.sym} 620 540 0 0 {name=l120 lab=vss}
C {pfet.sym} 800 540 0 0 {name=Np_dn_drive model=pmos_slvt nfin=6 comment="6 fins: pump switch gate, NAND input, keeper and wire"}
C {lab_pin.sym} 820 510 0 0 {name=l121 lab=dn}
C {lab_pin.sym} 780 540 0 0 {name=l122 lab=delay_dnb}
C {lab_pin.sym} 820 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 820 540 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1000 540 0 0 {name=Nn_dn_drive model=nmos_slvt nfin=6 comment="6 fins: pairs with Np_dn_drive"}
C {lab_pin.sym} 1020 510 0 0 {name=l125 lab=dn}
C {lab_pin.sym} 980 540 0 0 {name=l126 lab=delay_dnb}
C {lab_pin.sym} 1020 570 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1020 540 0 0 {name=l128 lab=vss}
C {pfet.sym} 1200 540 0 0 {name=Np_dn_inner model=pmos_slvt nfin=3 comment="3 fins: drives only the dnb driver"}
C {lab_pin.sym} 1220 510 0 0 {name=l129 lab=inner_dn}
C {lab_pin.sym} 1180 540 0 0 {name=l130 lab=slave_dnb}
C {lab_pin.sym} 1220 570 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 540 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1400 540 0 0 {name=Nn_dn_inner model=nmos_slvt nfin=3 comment="3 fins: pairs with Np_dn_inner"}
C {lab_pin.sym} 1420 510 0 0 {name=l133 lab=inner_dn}
C {lab_pin.sym} 1380 540 0 0 {name=l134 lab=slave_dnb}
C {lab_pin.sym} 1420 570 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1420 540 0 0 {name=l136 lab=vss}
C {pfet.sym} 0 700 0 0 {name=Np_dnb_drive model=pmos_slvt nfin=6 comment="6 fins: same drive as the dn driver"}
C {lab_pin.sym} 20 670 0 0 {name=l137 lab=dnb}
C {lab_pin.sym} -20 700 0 0 {name=l138 lab=inner_dn}
C {lab_pin.sym} 20 730 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l140 lab=vdd}
C {nfet.sym} 200 700 0 0 {name=Nn_dnb_drive model=nmos_slvt nfin=6 comment="6 fins: pairs with Np_dnb_drive"}
C {lab_pin.sym} 220 670 0 0 {name=l141 lab=dnb}
C {lab_pin.sym} 180 700 0 0 {name=l142 lab=inner_dn}
C {lab_pin.sym} 220 730 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l144 lab=vss}
C {nfet.sym} 400 700 0 0 {name=Nn_dn_cut model=nmos_slvt nfin=6 comment="6 fins: same as Nn_up_cut, so both slaves reset alike"}
C {lab_pin.sym} 420 670 0 0 {name=l305 lab=slave_dnb}
C {lab_pin.sym} 380 700 0 0 {name=l306 lab=s_rstb}
C {lab_pin.sym} 420 730 0 0 {name=l307 lab=pass_dn}
C {lab_pin.sym} 420 700 0 0 {name=l308 lab=vss}
T {reset: NAND to slave, inverter to master} -40 980 0 0 0.3 0.3 {}
C {pfet.sym} 0 1060 0 0 {name=Np_nand_up model=pmos_slvt nfin=2 comment="2 fins: releases the slave reset"}
C {lab_pin.sym} 20 1030 0 0 {name=l145 lab=s_rstb}
C {lab_pin.sym} -20 1060 0 0 {name=l146 lab=up}
C {lab_pin.sym} 20 1090 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1060 0 0 {name=l148 lab=vdd}
C {pfet.sym} 200 1060 0 0 {name=Np_nand_dn model=pmos_slvt nfin=2 comment="2 fins: releases the slave reset"}
C {lab_pin.sym} 220 1030 0 0 {name=l149 lab=s_rstb}
C {lab_pin.sym} 180 1060 0 0 {name=l150 lab=dn}
C {lab_pin.sym} 220 1090 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 220 1060 0 0 {name=l152 lab=vdd}
C {nfet.sym} 400 1060 0 0 {name=Nn_nand_up model=nmos_slvt nfin=1 comment="1 fin: up over dn, one of two stacks in opposite order; 1-fin stacks set the reset width"}
C {lab_pin.sym} 420 1030 0 0 {name=l153 lab=s_rstb}
C {lab_pin.sym} 380 1060 0 0 {name=l154 lab=up}
C {lab_pin.sym} 420 1090 0 0 {name=l155 lab=nand_mid}
C {lab_pin.sym} 420 1060 0 0 {name=l156 lab=vss}
C {nfet.sym} 600 1060 0 0 {name=Nn_nand_dn model=nmos_slvt nfin=1 comment="1 fin: bottom of the up-over-dn stack"}
C {lab_pin.sym} 620 1030 0 0 {name=l157 lab=nand_mid}
C {lab_pin.sym} 580 1060 0 0 {name=l158 lab=dn}
C {lab_pin.sym} 620 1090 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 620 1060 0 0 {name=l160 lab=vss}
C {pfet.sym} 800 1060 0 0 {name=Np_mrst model=pmos_slvt nfin=2 comment="2 fins: master reset one inverter after the slave reset"}
C {lab_pin.sym} 820 1030 0 0 {name=l161 lab=m_rst}
C {lab_pin.sym} 780 1060 0 0 {name=l162 lab=s_rstb}
C {lab_pin.sym} 820 1090 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 820 1060 0 0 {name=l164 lab=vdd}
C {nfet.sym} 1000 1060 0 0 {name=Nn_mrst model=nmos_slvt nfin=1 comment="1 fin: slow release of m_rst keeps it inside the slave reset"}
C {lab_pin.sym} 1020 1030 0 0 {name=l165 lab=m_rst}
C {lab_pin.sym} 980 1060 0 0 {name=l166 lab=s_rstb}
C {lab_pin.sym} 1020 1090 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1020 1060 0 0 {name=l168 lab=vss}
C {nfet.sym} 1200 1060 0 0 {name=Nn_nand_dn2 model=nmos_slvt nfin=1 comment="1 fin: dn over up, so up and dn load the NAND alike"}
C {lab_pin.sym} 1220 1030 0 0 {name=l309 lab=s_rstb}
C {lab_pin.sym} 1180 1060 0 0 {name=l310 lab=dn}
C {lab_pin.sym} 1220 1090 0 0 {name=l311 lab=nand_mid2}
C {lab_pin.sym} 1220 1060 0 0 {name=l312 lab=vss}
C {nfet.sym} 1400 1060 0 0 {name=Nn_nand_up2 model=nmos_slvt nfin=1 comment="1 fin: bottom of the dn-over-up stack"}
C {lab_pin.sym} 1420 1030 0 0 {name=l313 lab=nand_mid2}
C {lab_pin.sym} 1380 1060 0 0 {name=l314 lab=up}
C {lab_pin.sym} 1420 1090 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1420 1060 0 0 {name=l316 lab=vss}
