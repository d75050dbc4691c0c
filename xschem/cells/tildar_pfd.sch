v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref2}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -360 0 0 {name=p3 lab=up}
C {opin.sym} -400 -340 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -320 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -300 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
T {up flip-flop} -40 -440 0 0 0.3 0.3 {}
C {pfet.sym} 0 -320 0 0 {name=Np_up_reset model=pmos_slvt nfin=1 comment="1 fin: arm_up has half a period to precharge"}
C {lab_pin.sym} 20 -350 0 0 {name=l1 lab=stack_up}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 -290 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -320 0 0 {name=l4 lab=vdd}
C {pfet.sym} 0 -200 0 0 {name=Np_up_clock model=pmos_slvt nfin=1 comment="1 fin: in series with the reset pfet, so reset never fights it"}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=arm_up}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=ref2}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=stack_up}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 0 0 0 {name=Nn_up_reset model=nmos_slvt nfin=3 comment="3 fins: fast discharge of arm_up, part of the reset time"}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=arm_up}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 200 -200 0 0 {name=Np_up_flag model=pmos_slvt nfin=3 comment="3 fins: clears the flag during reset"}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=flag_upb}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=arm_up}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=Nn_up_clock model=nmos_slvt nfin=3 comment="3 fins: sets the flag on the clock edge, clk-to-up path"}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=flag_upb}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=ref2}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=foot_up}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 200 120 0 0 {name=Nn_up_arm model=nmos_slvt nfin=3 comment="3 fins: stacked with Nn_up_clock"}
C {lab_pin.sym} 220 90 0 0 {name=l21 lab=foot_up}
C {lab_pin.sym} 180 120 0 0 {name=l22 lab=arm_up}
C {lab_pin.sym} 220 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l24 lab=vss}
C {pfet.sym} 400 -200 0 0 {name=Np_up_pass model=pmos_slvt nfin=1 comment="1 fin, always on: delays up to line up with upb"}
C {lab_pin.sym} 420 -230 0 0 {name=l25 lab=pass_upb}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 420 -170 0 0 {name=l27 lab=flag_upb}
C {lab_pin.sym} 420 -200 0 0 {name=l28 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=Nn_up_pass model=nmos_slvt nfin=1 comment="1 fin, always on: pairs with Np_up_pass"}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=pass_upb}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l31 lab=flag_upb}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=vss}
C {pfet.sym} 600 -200 0 0 {name=Np_up_drive model=pmos_slvt nfin=3 comment="3 fins: pump switch gate, NAND input and wire"}
C {lab_pin.sym} 620 -230 0 0 {name=l33 lab=up}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=pass_upb}
C {lab_pin.sym} 620 -170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=l36 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=Nn_up_drive model=nmos_slvt nfin=3 comment="3 fins: pairs with Np_up_drive"}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=up}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=pass_upb}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vss}
C {pfet.sym} 800 -200 0 0 {name=Np_up_inner model=pmos_slvt nfin=2 comment="2 fins: drives only the upb driver"}
C {lab_pin.sym} 820 -230 0 0 {name=l41 lab=inner_up}
C {lab_pin.sym} 780 -200 0 0 {name=l42 lab=flag_upb}
C {lab_pin.sym} 820 -170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l44 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=Nn_up_inner model=nmos_slvt nfin=2 comment="2 fins: pairs with Np_up_inner"}
C {lab_pin.sym} 820 -30 0 0 {name=l45 lab=inner_up}
C {lab_pin.sym} 780 0 0 0 {name=l46 lab=flag_upb}
C {lab_pin.sym} 820 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l48 lab=vss}
C {pfet.sym} 1000 -200 0 0 {name=Np_upb_drive model=pmos_slvt nfin=3 comment="3 fins: same drive as the up driver"}
C {lab_pin.sym} 1020 -230 0 0 {name=l49 lab=upb}
C {lab_pin.sym} 980 -200 0 0 {name=l50 lab=inner_up}
C {lab_pin.sym} 1020 -170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=Nn_upb_drive model=nmos_slvt nfin=3 comment="3 fins: pairs with Np_upb_drive"}
C {lab_pin.sym} 1020 -30 0 0 {name=l53 lab=upb}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=inner_up}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=vss}
T {dn flip-flop} -40 160 0 0 0.3 0.3 {}
C {pfet.sym} 0 280 0 0 {name=Np_dn_reset model=pmos_slvt nfin=1 comment="1 fin: arm_dn has half a period to precharge"}
C {lab_pin.sym} 20 250 0 0 {name=l57 lab=stack_dn}
C {lab_pin.sym} -20 280 0 0 {name=l58 lab=reset}
C {lab_pin.sym} 20 310 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l60 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=Np_dn_clock model=pmos_slvt nfin=1 comment="1 fin: in series with the reset pfet, so reset never fights it"}
C {lab_pin.sym} 20 370 0 0 {name=l61 lab=arm_dn}
C {lab_pin.sym} -20 400 0 0 {name=l62 lab=fb}
C {lab_pin.sym} 20 430 0 0 {name=l63 lab=stack_dn}
C {lab_pin.sym} 20 400 0 0 {name=l64 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Nn_dn_reset model=nmos_slvt nfin=3 comment="3 fins: fast discharge of arm_dn, part of the reset time"}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=arm_dn}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=reset}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
C {pfet.sym} 200 400 0 0 {name=Np_dn_flag model=pmos_slvt nfin=3 comment="3 fins: clears the flag during reset"}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=flag_dnb}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=arm_dn}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vdd}
C {nfet.sym} 200 600 0 0 {name=Nn_dn_clock model=nmos_slvt nfin=3 comment="3 fins: sets the flag on the clock edge, clk-to-dn path"}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=flag_dnb}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=foot_dn}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
C {nfet.sym} 200 720 0 0 {name=Nn_dn_arm model=nmos_slvt nfin=3 comment="3 fins: stacked with Nn_dn_clock"}
C {lab_pin.sym} 220 690 0 0 {name=l77 lab=foot_dn}
C {lab_pin.sym} 180 720 0 0 {name=l78 lab=arm_dn}
C {lab_pin.sym} 220 750 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 220 720 0 0 {name=l80 lab=vss}
C {pfet.sym} 400 400 0 0 {name=Np_dn_pass model=pmos_slvt nfin=1 comment="1 fin, always on: delays dn to line up with dnb"}
C {lab_pin.sym} 420 370 0 0 {name=l81 lab=pass_dnb}
C {lab_pin.sym} 380 400 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 420 430 0 0 {name=l83 lab=flag_dnb}
C {lab_pin.sym} 420 400 0 0 {name=l84 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=Nn_dn_pass model=nmos_slvt nfin=1 comment="1 fin, always on: pairs with Np_dn_pass"}
C {lab_pin.sym} 420 570 0 0 {name=l85 lab=pass_dnb}
C {lab_pin.sym} 380 600 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l87 lab=flag_dnb}
C {lab_pin.sym} 420 600 0 0 {name=l88 lab=vss}
C {pfet.sym} 600 400 0 0 {name=Np_dn_drive model=pmos_slvt nfin=3 comment="3 fins: pump switch gate, NAND input and wire"}
C {lab_pin.sym} 620 370 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 580 400 0 0 {name=l90 lab=pass_dnb}
C {lab_pin.sym} 620 430 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l92 lab=vdd}
C {nfet.sym} 600 600 0 0 {name=Nn_dn_drive model=nmos_slvt nfin=3 comment="3 fins: pairs with Np_dn_drive"}
C {lab_pin.sym} 620 570 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 580 600 0 0 {name=l94 lab=pass_dnb}
C {lab_pin.sym} 620 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l96 lab=vss}
C {pfet.sym} 800 400 0 0 {name=Np_dn_inner model=pmos_slvt nfin=2 comment="2 fins: drives only the dnb driver"}
C {lab_pin.sym} 820 370 0 0 {name=l97 lab=inner_dn}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=flag_dnb}
C {lab_pin.sym} 820 430 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l100 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=Nn_dn_inner model=nmos_slvt nfin=2 comment="2 fins: pairs with Np_dn_inner"}
C {lab_pin.sym} 820 570 0 0 {name=l101 lab=inner_dn}
C {lab_pin.sym} 780 600 0 0 {name=l102 lab=flag_dnb}
C {lab_pin.sym} 820 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l104 lab=vss}
C {pfet.sym} 1000 400 0 0 {name=Np_dnb_drive model=pmos_slvt nfin=3 comment="3 fins: same drive as the dn driver"}
C {lab_pin.sym} 1020 370 0 0 {name=l105 lab=dnb}
C {lab_pin.sym} 980 400 0 0 {name=l106 lab=inner_dn}
C {lab_pin.sym} 1020 430 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1000 600 0 0 {name=Nn_dnb_drive model=nmos_slvt nfin=3 comment="3 fins: pairs with Np_dnb_drive"}
C {lab_pin.sym} 1020 570 0 0 {name=l109 lab=dnb}
C {lab_pin.sym} 980 600 0 0 {name=l110 lab=inner_dn}
C {lab_pin.sym} 1020 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l112 lab=vss}
T {reset NAND and inverter} 1360 160 0 0 0.3 0.3 {}
C {pfet.sym} 1400 300 0 0 {name=Np_nand_up model=pmos_slvt nfin=2 comment="2 fins: NAND pull-up, reset release"}
C {lab_pin.sym} 1420 270 0 0 {name=l113 lab=reset_b}
C {lab_pin.sym} 1380 300 0 0 {name=l114 lab=up}
C {lab_pin.sym} 1420 330 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l116 lab=vdd}
C {pfet.sym} 1600 300 0 0 {name=Np_nand_dn model=pmos_slvt nfin=2 comment="2 fins: NAND pull-up, reset release"}
C {lab_pin.sym} 1620 270 0 0 {name=l117 lab=reset_b}
C {lab_pin.sym} 1580 300 0 0 {name=l118 lab=dn}
C {lab_pin.sym} 1620 330 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1400 460 0 0 {name=Nn_nand_up model=nmos_slvt nfin=2 comment="2 fins: stack sets the reset time"}
C {lab_pin.sym} 1420 430 0 0 {name=l121 lab=reset_b}
C {lab_pin.sym} 1380 460 0 0 {name=l122 lab=up}
C {lab_pin.sym} 1420 490 0 0 {name=l123 lab=nand_mid}
C {lab_pin.sym} 1420 460 0 0 {name=l124 lab=vss}
C {nfet.sym} 1400 580 0 0 {name=Nn_nand_dn model=nmos_slvt nfin=2 comment="2 fins: stack sets the reset time"}
C {lab_pin.sym} 1420 550 0 0 {name=l125 lab=nand_mid}
C {lab_pin.sym} 1380 580 0 0 {name=l126 lab=dn}
C {lab_pin.sym} 1420 610 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1420 580 0 0 {name=l128 lab=vss}
C {pfet.sym} 1800 300 0 0 {name=Np_reset model=pmos_slvt nfin=2 comment="2 fins: four reset gates, eight fins in all"}
C {lab_pin.sym} 1820 270 0 0 {name=l129 lab=reset}
C {lab_pin.sym} 1780 300 0 0 {name=l130 lab=reset_b}
C {lab_pin.sym} 1820 330 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1800 460 0 0 {name=Nn_reset model=nmos_slvt nfin=2 comment="2 fins: pairs with Np_reset"}
C {lab_pin.sym} 1820 430 0 0 {name=l133 lab=reset}
C {lab_pin.sym} 1780 460 0 0 {name=l134 lab=reset_b}
C {lab_pin.sym} 1820 490 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1820 460 0 0 {name=l136 lab=vss}
