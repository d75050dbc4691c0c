v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref_in}
C {opin.sym} -400 -380 0 0 {name=p2 lab=ref2}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
T {input buffer and phase split} -40 -320 0 0 0.3 0.3 {}
C {pfet.sym} 0 -200 0 0 {name=Np_in model=pmos_slvt nfin=1 comment="1 fin: the pin sees one small gate"}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=refb}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 0 0 0 {name=Nn_in model=nmos_slvt nfin=1 comment="1 fin: pairs with Np_in"}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=refb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 160 -200 0 0 {name=Np_early model=pmos_slvt nfin=1 comment="1 fin: true phase of the XOR select"}
C {lab_pin.sym} 180 -230 0 0 {name=l9 lab=early}
C {lab_pin.sym} 140 -200 0 0 {name=l10 lab=refb}
C {lab_pin.sym} 180 -170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l12 lab=vdd}
C {nfet.sym} 160 0 0 0 {name=Nn_early model=nmos_slvt nfin=1 comment="1 fin: pairs with Np_early"}
C {lab_pin.sym} 180 -30 0 0 {name=l13 lab=early}
C {lab_pin.sym} 140 0 0 0 {name=l14 lab=refb}
C {lab_pin.sym} 180 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 320 -200 0 0 {name=Np_pass_early model=pmos_slvt nfin=2 comment="2 fins, always on: sets the rise to fall skew"}
C {lab_pin.sym} 340 -230 0 0 {name=l17 lab=early_b}
C {lab_pin.sym} 300 -200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 340 -170 0 0 {name=l19 lab=refb}
C {lab_pin.sym} 340 -200 0 0 {name=l20 lab=vdd}
C {nfet.sym} 320 0 0 0 {name=Nn_pass_early model=nmos_slvt nfin=2 comment="2 fins, always on: pairs with Np_pass_early"}
C {lab_pin.sym} 340 -30 0 0 {name=l21 lab=early_b}
C {lab_pin.sym} 300 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 340 30 0 0 {name=l23 lab=refb}
C {lab_pin.sym} 340 0 0 0 {name=l24 lab=vss}
T {delay chain} 520 -320 0 0 0.3 0.3 {}
C {pfet.sym} 560 -200 0 0 {name=Np_delay1 model=pmos_slvt nfin=2 comment="2 fins: loads refb to centre the pulse over corners"}
C {lab_pin.sym} 580 -230 0 0 {name=l25 lab=delay1}
C {lab_pin.sym} 540 -200 0 0 {name=l26 lab=refb}
C {lab_pin.sym} 580 -170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l28 lab=vdd}
C {nfet.sym} 560 0 0 0 {name=Nn_delay1 model=nmos_slvt nfin=2 comment="2 fins: pairs with Np_delay1"}
C {lab_pin.sym} 580 -30 0 0 {name=l29 lab=delay1}
C {lab_pin.sym} 540 0 0 0 {name=l30 lab=refb}
C {lab_pin.sym} 580 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=vss}
C {pfet.sym} 720 -200 0 0 {name=Np_delay2 model=pmos_slvt nfin=1 comment="1 fin slvt: least spread over corners"}
C {lab_pin.sym} 740 -230 0 0 {name=l33 lab=delay2}
C {lab_pin.sym} 700 -200 0 0 {name=l34 lab=delay1}
C {lab_pin.sym} 740 -170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 740 -200 0 0 {name=l36 lab=vdd}
C {nfet.sym} 720 0 0 0 {name=Nn_delay2 model=nmos_slvt nfin=1 comment="1 fin slvt: pairs with the pfet"}
C {lab_pin.sym} 740 -30 0 0 {name=l37 lab=delay2}
C {lab_pin.sym} 700 0 0 0 {name=l38 lab=delay1}
C {lab_pin.sym} 740 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l40 lab=vss}
C {pfet.sym} 880 -200 0 0 {name=Np_delay3 model=pmos_slvt nfin=1 comment="1 fin slvt: least spread over corners"}
C {lab_pin.sym} 900 -230 0 0 {name=l41 lab=delay3}
C {lab_pin.sym} 860 -200 0 0 {name=l42 lab=delay2}
C {lab_pin.sym} 900 -170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 900 -200 0 0 {name=l44 lab=vdd}
C {nfet.sym} 880 0 0 0 {name=Nn_delay3 model=nmos_slvt nfin=1 comment="1 fin slvt: pairs with the pfet"}
C {lab_pin.sym} 900 -30 0 0 {name=l45 lab=delay3}
C {lab_pin.sym} 860 0 0 0 {name=l46 lab=delay2}
C {lab_pin.sym} 900 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l48 lab=vss}
C {pfet.sym} 1040 -200 0 0 {name=Np_delay4 model=pmos_slvt nfin=1 comment="1 fin slvt: least spread over corners"}
C {lab_pin.sym} 1060 -230 0 0 {name=l49 lab=delay4}
C {lab_pin.sym} 1020 -200 0 0 {name=l50 lab=delay3}
C {lab_pin.sym} 1060 -170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 -200 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1040 0 0 0 {name=Nn_delay4 model=nmos_slvt nfin=1 comment="1 fin slvt: pairs with the pfet"}
C {lab_pin.sym} 1060 -30 0 0 {name=l53 lab=delay4}
C {lab_pin.sym} 1020 0 0 0 {name=l54 lab=delay3}
C {lab_pin.sym} 1060 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l56 lab=vss}
C {pfet.sym} 1200 -200 0 0 {name=Np_delay5 model=pmos_slvt nfin=1 comment="1 fin slvt: least spread over corners"}
C {lab_pin.sym} 1220 -230 0 0 {name=l57 lab=delay5}
C {lab_pin.sym} 1180 -200 0 0 {name=l58 lab=delay4}
C {lab_pin.sym} 1220 -170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=Nn_delay5 model=nmos_slvt nfin=1 comment="1 fin slvt: pairs with the pfet"}
C {lab_pin.sym} 1220 -30 0 0 {name=l61 lab=delay5}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=delay4}
C {lab_pin.sym} 1220 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l64 lab=vss}
C {pfet.sym} 1360 -200 0 0 {name=Np_delay6 model=pmos_slvt nfin=1 comment="1 fin slvt: least spread over corners"}
C {lab_pin.sym} 1380 -230 0 0 {name=l65 lab=delay6}
C {lab_pin.sym} 1340 -200 0 0 {name=l66 lab=delay5}
C {lab_pin.sym} 1380 -170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l68 lab=vdd}
C {nfet.sym} 1360 0 0 0 {name=Nn_delay6 model=nmos_slvt nfin=1 comment="1 fin slvt: pairs with the pfet"}
C {lab_pin.sym} 1380 -30 0 0 {name=l69 lab=delay6}
C {lab_pin.sym} 1340 0 0 0 {name=l70 lab=delay5}
C {lab_pin.sym} 1380 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l72 lab=vss}
C {pfet.sym} 1520 -200 0 0 {name=Np_delay7 model=pmos_slvt nfin=1 comment="1 fin slvt: least spread over corners"}
C {lab_pin.sym} 1540 -230 0 0 {name=l73 lab=delay7}
C {lab_pin.sym} 1500 -200 0 0 {name=l74 lab=delay6}
C {lab_pin.sym} 1540 -170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1540 -200 0 0 {name=l76 lab=vdd}
C {nfet.sym} 1520 0 0 0 {name=Nn_delay7 model=nmos_slvt nfin=1 comment="1 fin slvt: pairs with the pfet"}
C {lab_pin.sym} 1540 -30 0 0 {name=l77 lab=delay7}
C {lab_pin.sym} 1500 0 0 0 {name=l78 lab=delay6}
C {lab_pin.sym} 1540 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1540 0 0 0 {name=l80 lab=vss}
C {pfet.sym} 1680 -200 0 0 {name=Np_delay8 model=pmos_slvt nfin=1 comment="1 fin slvt: least spread over corners"}
C {lab_pin.sym} 1700 -230 0 0 {name=l81 lab=delay8}
C {lab_pin.sym} 1660 -200 0 0 {name=l82 lab=delay7}
C {lab_pin.sym} 1700 -170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1700 -200 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1680 0 0 0 {name=Nn_delay8 model=nmos_slvt nfin=1 comment="1 fin slvt: pairs with the pfet"}
C {lab_pin.sym} 1700 -30 0 0 {name=l85 lab=delay8}
C {lab_pin.sym} 1660 0 0 0 {name=l86 lab=delay7}
C {lab_pin.sym} 1700 30 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l88 lab=vss}
C {pfet.sym} 1840 -200 0 0 {name=Np_delay9 model=pmos_slvt nfin=1 comment="1 fin slvt: least spread over corners"}
C {lab_pin.sym} 1860 -230 0 0 {name=l89 lab=delay9}
C {lab_pin.sym} 1820 -200 0 0 {name=l90 lab=delay8}
C {lab_pin.sym} 1860 -170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1860 -200 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1840 0 0 0 {name=Nn_delay9 model=nmos_slvt nfin=1 comment="1 fin slvt: pairs with the pfet"}
C {lab_pin.sym} 1860 -30 0 0 {name=l93 lab=delay9}
C {lab_pin.sym} 1820 0 0 0 {name=l94 lab=delay8}
C {lab_pin.sym} 1860 30 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1860 0 0 0 {name=l96 lab=vss}
C {pfet.sym} 2000 -200 0 0 {name=Np_delay10 model=pmos_slvt nfin=1 comment="1 fin slvt: least spread over corners"}
C {lab_pin.sym} 2020 -230 0 0 {name=l97 lab=delay10}
C {lab_pin.sym} 1980 -200 0 0 {name=l98 lab=delay9}
C {lab_pin.sym} 2020 -170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2020 -200 0 0 {name=l100 lab=vdd}
C {nfet.sym} 2000 0 0 0 {name=Nn_delay10 model=nmos_slvt nfin=1 comment="1 fin slvt: pairs with the pfet"}
C {lab_pin.sym} 2020 -30 0 0 {name=l101 lab=delay10}
C {lab_pin.sym} 1980 0 0 0 {name=l102 lab=delay9}
C {lab_pin.sym} 2020 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l104 lab=vss}
T {late phase split} 2200 -320 0 0 0.3 0.3 {}
C {pfet.sym} 2240 -200 0 0 {name=Np_late model=pmos_slvt nfin=2 comment="2 fins: same pulse width after both edges"}
C {lab_pin.sym} 2260 -230 0 0 {name=l105 lab=late}
C {lab_pin.sym} 2220 -200 0 0 {name=l106 lab=delay10}
C {lab_pin.sym} 2260 -170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2260 -200 0 0 {name=l108 lab=vdd}
C {nfet.sym} 2240 0 0 0 {name=Nn_late model=nmos_slvt nfin=2 comment="2 fins: pairs with Np_late"}
C {lab_pin.sym} 2260 -30 0 0 {name=l109 lab=late}
C {lab_pin.sym} 2220 0 0 0 {name=l110 lab=delay10}
C {lab_pin.sym} 2260 30 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l112 lab=vss}
C {pfet.sym} 2400 -200 0 0 {name=Np_pass_late model=pmos_slvt nfin=1 comment="1 fin, always on: complement of late"}
C {lab_pin.sym} 2420 -230 0 0 {name=l113 lab=late_b}
C {lab_pin.sym} 2380 -200 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2420 -170 0 0 {name=l115 lab=delay10}
C {lab_pin.sym} 2420 -200 0 0 {name=l116 lab=vdd}
C {nfet.sym} 2400 0 0 0 {name=Nn_pass_late model=nmos_slvt nfin=1 comment="1 fin, always on: pairs with Np_pass_late"}
C {lab_pin.sym} 2420 -30 0 0 {name=l117 lab=late_b}
C {lab_pin.sym} 2380 0 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l119 lab=delay10}
C {lab_pin.sym} 2420 0 0 0 {name=l120 lab=vss}
T {pass-gate XOR} 2600 -320 0 0 0.3 0.3 {}
C {pfet.sym} 2640 -200 0 0 {name=Np_xor_late model=pmos_slvt nfin=1 comment="1 fin: passes late while early is low"}
C {lab_pin.sym} 2660 -230 0 0 {name=l121 lab=pulse}
C {lab_pin.sym} 2620 -200 0 0 {name=l122 lab=early}
C {lab_pin.sym} 2660 -170 0 0 {name=l123 lab=late}
C {lab_pin.sym} 2660 -200 0 0 {name=l124 lab=vdd}
C {nfet.sym} 2640 0 0 0 {name=Nn_xor_late model=nmos_slvt nfin=1 comment="1 fin: pairs with Np_xor_late"}
C {lab_pin.sym} 2660 -30 0 0 {name=l125 lab=pulse}
C {lab_pin.sym} 2620 0 0 0 {name=l126 lab=early_b}
C {lab_pin.sym} 2660 30 0 0 {name=l127 lab=late}
C {lab_pin.sym} 2660 0 0 0 {name=l128 lab=vss}
C {pfet.sym} 2800 -200 0 0 {name=Np_xor_lateb model=pmos_slvt nfin=1 comment="1 fin: passes late_b while early is high"}
C {lab_pin.sym} 2820 -230 0 0 {name=l129 lab=pulse}
C {lab_pin.sym} 2780 -200 0 0 {name=l130 lab=early_b}
C {lab_pin.sym} 2820 -170 0 0 {name=l131 lab=late_b}
C {lab_pin.sym} 2820 -200 0 0 {name=l132 lab=vdd}
C {nfet.sym} 2800 0 0 0 {name=Nn_xor_lateb model=nmos_slvt nfin=1 comment="1 fin: pairs with Np_xor_lateb"}
C {lab_pin.sym} 2820 -30 0 0 {name=l133 lab=pulse}
C {lab_pin.sym} 2780 0 0 0 {name=l134 lab=early}
C {lab_pin.sym} 2820 30 0 0 {name=l135 lab=late_b}
C {lab_pin.sym} 2820 0 0 0 {name=l136 lab=vss}
T {output driver} 3000 -320 0 0 0.3 0.3 {}
C {pfet.sym} 3040 -200 0 0 {name=Np_out1 model=pmos_slvt nfin=1 comment="1 fin: light load on the XOR node"}
C {lab_pin.sym} 3060 -230 0 0 {name=l137 lab=pulse_b}
C {lab_pin.sym} 3020 -200 0 0 {name=l138 lab=pulse}
C {lab_pin.sym} 3060 -170 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3060 -200 0 0 {name=l140 lab=vdd}
C {nfet.sym} 3040 0 0 0 {name=Nn_out1 model=nmos_slvt nfin=1 comment="1 fin: pairs with Np_out1"}
C {lab_pin.sym} 3060 -30 0 0 {name=l141 lab=pulse_b}
C {lab_pin.sym} 3020 0 0 0 {name=l142 lab=pulse}
C {lab_pin.sym} 3060 30 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3060 0 0 0 {name=l144 lab=vss}
C {pfet.sym} 3200 -200 0 0 {name=Np_out2 model=pmos_slvt nfin=2 comment="2 fins: PFD clock gates and wire"}
C {lab_pin.sym} 3220 -230 0 0 {name=l145 lab=ref2}
C {lab_pin.sym} 3180 -200 0 0 {name=l146 lab=pulse_b}
C {lab_pin.sym} 3220 -170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3220 -200 0 0 {name=l148 lab=vdd}
C {nfet.sym} 3200 0 0 0 {name=Nn_out2 model=nmos_slvt nfin=2 comment="2 fins: pairs with Np_out2"}
C {lab_pin.sym} 3220 -30 0 0 {name=l149 lab=ref2}
C {lab_pin.sym} 3180 0 0 0 {name=l150 lab=pulse_b}
C {lab_pin.sym} 3220 30 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l152 lab=vss}
