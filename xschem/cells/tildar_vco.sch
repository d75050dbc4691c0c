v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tildar_vco.sch: banded four-stage pseudo-differential ring
------------------------------------------------------------} -1200 -1400 0 0 0.4 0.4 {}
C {ipin.sym} -1200 -1260 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -1200 -1240 0 0 {name=p2 lab=band3}
C {ipin.sym} -1200 -1220 0 0 {name=p3 lab=band2}
C {ipin.sym} -1200 -1200 0 0 {name=p4 lab=band1}
C {ipin.sym} -1200 -1180 0 0 {name=p5 lab=band0}
C {ipin.sym} -1200 -1160 0 0 {name=p6 lab=vco_en}
C {opin.sym} -1200 -1140 0 0 {name=p7 lab=outp}
C {opin.sym} -1200 -1120 0 0 {name=p8 lab=outn}
C {iopin.sym} -1200 -1100 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1200 -1080 0 0 {name=p10 lab=vss}
T {------------------------------------------------------------
ring stages
------------------------------------------------------------} -600 -1300 0 0 0.3 0.3 {}
T {stage 1, positive side} -600 -1190 0 0 0.25 0.25 {}
C {pfet.sym} -600 -1100 0 0 {name=Npu_p1 model=pmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} -580 -1130 0 0 {name=l1 lab=p1}
C {lab_pin.sym} -620 -1100 0 0 {name=l2 lab=n4}
C {lab_pin.sym} -580 -1070 0 0 {name=l3 lab=vhead}
C {lab_pin.sym} -580 -1100 0 0 {name=l4 lab=vdd}
C {pfet.sym} -440 -1100 0 0 {name=Nhold_p1 model=pmos_rvt nfin=1 comment="1 fin: holds p1 high while stopped, small load on the ring"}
C {lab_pin.sym} -420 -1130 0 0 {name=l5 lab=p1}
C {lab_pin.sym} -460 -1100 0 0 {name=l6 lab=vco_en}
C {lab_pin.sym} -420 -1070 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -420 -1100 0 0 {name=l8 lab=vdd}
C {nfet.sym} -600 -950 0 0 {name=Npd_p1 model=nmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} -580 -980 0 0 {name=l9 lab=p1}
C {lab_pin.sym} -620 -950 0 0 {name=l10 lab=n4}
C {lab_pin.sym} -580 -920 0 0 {name=l11 lab=p1_stack}
C {lab_pin.sym} -580 -950 0 0 {name=l12 lab=vss}
C {nfet.sym} -600 -830 0 0 {name=Nen_p1 model=nmos_lvt nfin=48 comment="48 fins: twice the inverter, so the gating stack costs little delay"}
C {lab_pin.sym} -580 -860 0 0 {name=l13 lab=p1_stack}
C {lab_pin.sym} -620 -830 0 0 {name=l14 lab=vco_en}
C {lab_pin.sym} -580 -800 0 0 {name=l15 lab=vtail}
C {lab_pin.sym} -580 -830 0 0 {name=l16 lab=vss}
C {pfet.sym} -280 -1100 0 0 {name=Npx_p1 model=pmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} -260 -1130 0 0 {name=l17 lab=p1}
C {lab_pin.sym} -300 -1100 0 0 {name=l18 lab=n1}
C {lab_pin.sym} -260 -1070 0 0 {name=l19 lab=vhead}
C {lab_pin.sym} -260 -1100 0 0 {name=l20 lab=vdd}
C {nfet.sym} -280 -950 0 0 {name=Nnx_p1 model=nmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} -260 -980 0 0 {name=l21 lab=p1}
C {lab_pin.sym} -300 -950 0 0 {name=l22 lab=n1}
C {lab_pin.sym} -260 -920 0 0 {name=l23 lab=vtail}
C {lab_pin.sym} -260 -950 0 0 {name=l24 lab=vss}
T {stage 1, negative side} -600 -770 0 0 0.25 0.25 {}
C {pfet.sym} -600 -680 0 0 {name=Nen_n1 model=pmos_lvt nfin=48 comment="48 fins: twice the inverter, so the gating stack costs little delay"}
C {lab_pin.sym} -580 -710 0 0 {name=l25 lab=n1_stack}
C {lab_pin.sym} -620 -680 0 0 {name=l26 lab=vco_enb}
C {lab_pin.sym} -580 -650 0 0 {name=l27 lab=vhead}
C {lab_pin.sym} -580 -680 0 0 {name=l28 lab=vdd}
C {pfet.sym} -600 -560 0 0 {name=Npu_n1 model=pmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} -580 -590 0 0 {name=l29 lab=n1}
C {lab_pin.sym} -620 -560 0 0 {name=l30 lab=p4}
C {lab_pin.sym} -580 -530 0 0 {name=l31 lab=n1_stack}
C {lab_pin.sym} -580 -560 0 0 {name=l32 lab=vdd}
C {nfet.sym} -600 -410 0 0 {name=Npd_n1 model=nmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} -580 -440 0 0 {name=l33 lab=n1}
C {lab_pin.sym} -620 -410 0 0 {name=l34 lab=p4}
C {lab_pin.sym} -580 -380 0 0 {name=l35 lab=vtail}
C {lab_pin.sym} -580 -410 0 0 {name=l36 lab=vss}
C {nfet.sym} -440 -410 0 0 {name=Nhold_n1 model=nmos_rvt nfin=1 comment="1 fin: holds n1 low while stopped, small load on the ring"}
C {lab_pin.sym} -420 -440 0 0 {name=l37 lab=n1}
C {lab_pin.sym} -460 -410 0 0 {name=l38 lab=vco_enb}
C {lab_pin.sym} -420 -380 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -420 -410 0 0 {name=l40 lab=vss}
C {pfet.sym} -280 -680 0 0 {name=Npx_n1 model=pmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} -260 -710 0 0 {name=l41 lab=n1}
C {lab_pin.sym} -300 -680 0 0 {name=l42 lab=p1}
C {lab_pin.sym} -260 -650 0 0 {name=l43 lab=vhead}
C {lab_pin.sym} -260 -680 0 0 {name=l44 lab=vdd}
C {nfet.sym} -280 -530 0 0 {name=Nnx_n1 model=nmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} -260 -560 0 0 {name=l45 lab=n1}
C {lab_pin.sym} -300 -530 0 0 {name=l46 lab=p1}
C {lab_pin.sym} -260 -500 0 0 {name=l47 lab=vtail}
C {lab_pin.sym} -260 -530 0 0 {name=l48 lab=vss}
T {stage 2, positive side} 100 -1190 0 0 0.25 0.25 {}
C {pfet.sym} 100 -1100 0 0 {name=Npu_p2 model=pmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 120 -1130 0 0 {name=l49 lab=p2}
C {lab_pin.sym} 80 -1100 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 120 -1070 0 0 {name=l51 lab=vhead}
C {lab_pin.sym} 120 -1100 0 0 {name=l52 lab=vdd}
C {nfet.sym} 100 -950 0 0 {name=Npd_p2 model=nmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 120 -980 0 0 {name=l53 lab=p2}
C {lab_pin.sym} 80 -950 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 120 -920 0 0 {name=l55 lab=vtail}
C {lab_pin.sym} 120 -950 0 0 {name=l56 lab=vss}
C {pfet.sym} 420 -1100 0 0 {name=Npx_p2 model=pmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 440 -1130 0 0 {name=l57 lab=p2}
C {lab_pin.sym} 400 -1100 0 0 {name=l58 lab=n2}
C {lab_pin.sym} 440 -1070 0 0 {name=l59 lab=vhead}
C {lab_pin.sym} 440 -1100 0 0 {name=l60 lab=vdd}
C {nfet.sym} 420 -950 0 0 {name=Nnx_p2 model=nmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 440 -980 0 0 {name=l61 lab=p2}
C {lab_pin.sym} 400 -950 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 440 -920 0 0 {name=l63 lab=vtail}
C {lab_pin.sym} 440 -950 0 0 {name=l64 lab=vss}
T {stage 2, negative side} 100 -770 0 0 0.25 0.25 {}
C {pfet.sym} 100 -680 0 0 {name=Npu_n2 model=pmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 120 -710 0 0 {name=l65 lab=n2}
C {lab_pin.sym} 80 -680 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 120 -650 0 0 {name=l67 lab=vhead}
C {lab_pin.sym} 120 -680 0 0 {name=l68 lab=vdd}
C {nfet.sym} 100 -530 0 0 {name=Npd_n2 model=nmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 120 -560 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 80 -530 0 0 {name=l70 lab=n1}
C {lab_pin.sym} 120 -500 0 0 {name=l71 lab=vtail}
C {lab_pin.sym} 120 -530 0 0 {name=l72 lab=vss}
C {pfet.sym} 420 -680 0 0 {name=Npx_n2 model=pmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 440 -710 0 0 {name=l73 lab=n2}
C {lab_pin.sym} 400 -680 0 0 {name=l74 lab=p2}
C {lab_pin.sym} 440 -650 0 0 {name=l75 lab=vhead}
C {lab_pin.sym} 440 -680 0 0 {name=l76 lab=vdd}
C {nfet.sym} 420 -530 0 0 {name=Nnx_n2 model=nmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 440 -560 0 0 {name=l77 lab=n2}
C {lab_pin.sym} 400 -530 0 0 {name=l78 lab=p2}
C {lab_pin.sym} 440 -500 0 0 {name=l79 lab=vtail}
C {lab_pin.sym} 440 -530 0 0 {name=l80 lab=vss}
T {stage 3, positive side} 800 -1190 0 0 0.25 0.25 {}
C {pfet.sym} 800 -1100 0 0 {name=Npu_p3 model=pmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 820 -1130 0 0 {name=l81 lab=p3}
C {lab_pin.sym} 780 -1100 0 0 {name=l82 lab=p2}
C {lab_pin.sym} 820 -1070 0 0 {name=l83 lab=vhead}
C {lab_pin.sym} 820 -1100 0 0 {name=l84 lab=vdd}
C {nfet.sym} 800 -950 0 0 {name=Npd_p3 model=nmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 820 -980 0 0 {name=l85 lab=p3}
C {lab_pin.sym} 780 -950 0 0 {name=l86 lab=p2}
C {lab_pin.sym} 820 -920 0 0 {name=l87 lab=vtail}
C {lab_pin.sym} 820 -950 0 0 {name=l88 lab=vss}
C {pfet.sym} 1120 -1100 0 0 {name=Npx_p3 model=pmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 1140 -1130 0 0 {name=l89 lab=p3}
C {lab_pin.sym} 1100 -1100 0 0 {name=l90 lab=n3}
C {lab_pin.sym} 1140 -1070 0 0 {name=l91 lab=vhead}
C {lab_pin.sym} 1140 -1100 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1120 -950 0 0 {name=Nnx_p3 model=nmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 1140 -980 0 0 {name=l93 lab=p3}
C {lab_pin.sym} 1100 -950 0 0 {name=l94 lab=n3}
C {lab_pin.sym} 1140 -920 0 0 {name=l95 lab=vtail}
C {lab_pin.sym} 1140 -950 0 0 {name=l96 lab=vss}
T {stage 3, negative side} 800 -770 0 0 0.25 0.25 {}
C {pfet.sym} 800 -680 0 0 {name=Npu_n3 model=pmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 820 -710 0 0 {name=l97 lab=n3}
C {lab_pin.sym} 780 -680 0 0 {name=l98 lab=n2}
C {lab_pin.sym} 820 -650 0 0 {name=l99 lab=vhead}
C {lab_pin.sym} 820 -680 0 0 {name=l100 lab=vdd}
C {nfet.sym} 800 -530 0 0 {name=Npd_n3 model=nmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 820 -560 0 0 {name=l101 lab=n3}
C {lab_pin.sym} 780 -530 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 820 -500 0 0 {name=l103 lab=vtail}
C {lab_pin.sym} 820 -530 0 0 {name=l104 lab=vss}
C {pfet.sym} 1120 -680 0 0 {name=Npx_n3 model=pmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 1140 -710 0 0 {name=l105 lab=n3}
C {lab_pin.sym} 1100 -680 0 0 {name=l106 lab=p3}
C {lab_pin.sym} 1140 -650 0 0 {name=l107 lab=vhead}
C {lab_pin.sym} 1140 -680 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1120 -530 0 0 {name=Nnx_n3 model=nmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 1140 -560 0 0 {name=l109 lab=n3}
C {lab_pin.sym} 1100 -530 0 0 {name=l110 lab=p3}
C {lab_pin.sym} 1140 -500 0 0 {name=l111 lab=vtail}
C {lab_pin.sym} 1140 -530 0 0 {name=l112 lab=vss}
T {stage 4, positive side} 1500 -1190 0 0 0.25 0.25 {}
C {pfet.sym} 1500 -1100 0 0 {name=Npu_p4 model=pmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 1520 -1130 0 0 {name=l113 lab=p4}
C {lab_pin.sym} 1480 -1100 0 0 {name=l114 lab=p3}
C {lab_pin.sym} 1520 -1070 0 0 {name=l115 lab=vhead}
C {lab_pin.sym} 1520 -1100 0 0 {name=l116 lab=vdd}
C {nfet.sym} 1500 -950 0 0 {name=Npd_p4 model=nmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 1520 -980 0 0 {name=l117 lab=p4}
C {lab_pin.sym} 1480 -950 0 0 {name=l118 lab=p3}
C {lab_pin.sym} 1520 -920 0 0 {name=l119 lab=vtail}
C {lab_pin.sym} 1520 -950 0 0 {name=l120 lab=vss}
C {pfet.sym} 1820 -1100 0 0 {name=Npx_p4 model=pmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 1840 -1130 0 0 {name=l121 lab=p4}
C {lab_pin.sym} 1800 -1100 0 0 {name=l122 lab=n4}
C {lab_pin.sym} 1840 -1070 0 0 {name=l123 lab=vhead}
C {lab_pin.sym} 1840 -1100 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1820 -950 0 0 {name=Nnx_p4 model=nmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 1840 -980 0 0 {name=l125 lab=p4}
C {lab_pin.sym} 1800 -950 0 0 {name=l126 lab=n4}
C {lab_pin.sym} 1840 -920 0 0 {name=l127 lab=vtail}
C {lab_pin.sym} 1840 -950 0 0 {name=l128 lab=vss}
T {stage 4, negative side} 1500 -770 0 0 0.25 0.25 {}
C {pfet.sym} 1500 -680 0 0 {name=Npu_n4 model=pmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 1520 -710 0 0 {name=l129 lab=n4}
C {lab_pin.sym} 1480 -680 0 0 {name=l130 lab=n3}
C {lab_pin.sym} 1520 -650 0 0 {name=l131 lab=vhead}
C {lab_pin.sym} 1520 -680 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1500 -530 0 0 {name=Npd_n4 model=nmos_lvt nfin=24 comment="24 fins: ring drive, band 0 tops 5.5 GHz at ss"}
C {lab_pin.sym} 1520 -560 0 0 {name=l133 lab=n4}
C {lab_pin.sym} 1480 -530 0 0 {name=l134 lab=n3}
C {lab_pin.sym} 1520 -500 0 0 {name=l135 lab=vtail}
C {lab_pin.sym} 1520 -530 0 0 {name=l136 lab=vss}
C {pfet.sym} 1820 -680 0 0 {name=Npx_n4 model=pmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 1840 -710 0 0 {name=l137 lab=n4}
C {lab_pin.sym} 1800 -680 0 0 {name=l138 lab=p4}
C {lab_pin.sym} 1840 -650 0 0 {name=l139 lab=vhead}
C {lab_pin.sym} 1840 -680 0 0 {name=l140 lab=vdd}
C {nfet.sym} 1820 -530 0 0 {name=Nnx_n4 model=nmos_lvt nfin=12 comment="12 fins: half the inverter, so the state with both sides equal cannot hold"}
C {lab_pin.sym} 1840 -560 0 0 {name=l141 lab=n4}
C {lab_pin.sym} 1800 -530 0 0 {name=l142 lab=p4}
C {lab_pin.sym} 1840 -500 0 0 {name=l143 lab=vtail}
C {lab_pin.sym} 1840 -530 0 0 {name=l144 lab=vss}
T {feed-forward} -160 -1170 0 0 0.2 0.2 {}
C {nfet.sym} -120 -950 0 0 {name=Nff_n_p1 model=nmos_lvt nfin=1 comment="1 fin: gated by p3, so it passes n3 only while n3 leads p1"}
C {lab_pin.sym} -100 -980 0 0 {name=l145 lab=p1}
C {lab_pin.sym} -140 -950 0 0 {name=l146 lab=p3}
C {lab_pin.sym} -100 -920 0 0 {name=l147 lab=n3}
C {lab_pin.sym} -100 -950 0 0 {name=l148 lab=vss}
C {pfet.sym} -120 -1100 0 0 {name=Nff_p_p1 model=pmos_lvt nfin=1 comment="1 fin: gated by p3, so it passes n3 only while n3 leads p1"}
C {lab_pin.sym} -100 -1130 0 0 {name=l149 lab=p1}
C {lab_pin.sym} -140 -1100 0 0 {name=l150 lab=p3}
C {lab_pin.sym} -100 -1070 0 0 {name=l151 lab=n3}
C {lab_pin.sym} -100 -1100 0 0 {name=l152 lab=vdd}
T {feed-forward} -160 -750 0 0 0.2 0.2 {}
C {nfet.sym} -120 -530 0 0 {name=Nff_n_n1 model=nmos_lvt nfin=1 comment="1 fin: gated by n3, so it passes p3 only while p3 leads n1"}
C {lab_pin.sym} -100 -560 0 0 {name=l153 lab=n1}
C {lab_pin.sym} -140 -530 0 0 {name=l154 lab=n3}
C {lab_pin.sym} -100 -500 0 0 {name=l155 lab=p3}
C {lab_pin.sym} -100 -530 0 0 {name=l156 lab=vss}
C {pfet.sym} -120 -680 0 0 {name=Nff_p_n1 model=pmos_lvt nfin=1 comment="1 fin: gated by n3, so it passes p3 only while p3 leads n1"}
C {lab_pin.sym} -100 -710 0 0 {name=l157 lab=n1}
C {lab_pin.sym} -140 -680 0 0 {name=l158 lab=n3}
C {lab_pin.sym} -100 -650 0 0 {name=l159 lab=p3}
C {lab_pin.sym} -100 -680 0 0 {name=l160 lab=vdd}
T {feed-forward} 540 -1170 0 0 0.2 0.2 {}
C {nfet.sym} 580 -950 0 0 {name=Nff_n_p2 model=nmos_lvt nfin=1 comment="1 fin: gated by p4, so it passes n4 only while n4 leads p2"}
C {lab_pin.sym} 600 -980 0 0 {name=l161 lab=p2}
C {lab_pin.sym} 560 -950 0 0 {name=l162 lab=p4}
C {lab_pin.sym} 600 -920 0 0 {name=l163 lab=n4}
C {lab_pin.sym} 600 -950 0 0 {name=l164 lab=vss}
C {pfet.sym} 580 -1100 0 0 {name=Nff_p_p2 model=pmos_lvt nfin=1 comment="1 fin: gated by p4, so it passes n4 only while n4 leads p2"}
C {lab_pin.sym} 600 -1130 0 0 {name=l165 lab=p2}
C {lab_pin.sym} 560 -1100 0 0 {name=l166 lab=p4}
C {lab_pin.sym} 600 -1070 0 0 {name=l167 lab=n4}
C {lab_pin.sym} 600 -1100 0 0 {name=l168 lab=vdd}
T {feed-forward} 540 -750 0 0 0.2 0.2 {}
C {nfet.sym} 580 -530 0 0 {name=Nff_n_n2 model=nmos_lvt nfin=1 comment="1 fin: gated by n4, so it passes p4 only while p4 leads n2"}
C {lab_pin.sym} 600 -560 0 0 {name=l169 lab=n2}
C {lab_pin.sym} 560 -530 0 0 {name=l170 lab=n4}
C {lab_pin.sym} 600 -500 0 0 {name=l171 lab=p4}
C {lab_pin.sym} 600 -530 0 0 {name=l172 lab=vss}
C {pfet.sym} 580 -680 0 0 {name=Nff_p_n2 model=pmos_lvt nfin=1 comment="1 fin: gated by n4, so it passes p4 only while p4 leads n2"}
C {lab_pin.sym} 600 -710 0 0 {name=l173 lab=n2}
C {lab_pin.sym} 560 -680 0 0 {name=l174 lab=n4}
C {lab_pin.sym} 600 -650 0 0 {name=l175 lab=p4}
C {lab_pin.sym} 600 -680 0 0 {name=l176 lab=vdd}
T {feed-forward} 1240 -1170 0 0 0.2 0.2 {}
C {nfet.sym} 1280 -950 0 0 {name=Nff_n_p3 model=nmos_lvt nfin=1 comment="1 fin: gated by n1, so it passes p1 only while p1 leads p3"}
C {lab_pin.sym} 1300 -980 0 0 {name=l177 lab=p3}
C {lab_pin.sym} 1260 -950 0 0 {name=l178 lab=n1}
C {lab_pin.sym} 1300 -920 0 0 {name=l179 lab=p1}
C {lab_pin.sym} 1300 -950 0 0 {name=l180 lab=vss}
C {pfet.sym} 1280 -1100 0 0 {name=Nff_p_p3 model=pmos_lvt nfin=1 comment="1 fin: gated by n1, so it passes p1 only while p1 leads p3"}
C {lab_pin.sym} 1300 -1130 0 0 {name=l181 lab=p3}
C {lab_pin.sym} 1260 -1100 0 0 {name=l182 lab=n1}
C {lab_pin.sym} 1300 -1070 0 0 {name=l183 lab=p1}
C {lab_pin.sym} 1300 -1100 0 0 {name=l184 lab=vdd}
T {feed-forward} 1240 -750 0 0 0.2 0.2 {}
C {nfet.sym} 1280 -530 0 0 {name=Nff_n_n3 model=nmos_lvt nfin=1 comment="1 fin: gated by p1, so it passes n1 only while n1 leads n3"}
C {lab_pin.sym} 1300 -560 0 0 {name=l185 lab=n3}
C {lab_pin.sym} 1260 -530 0 0 {name=l186 lab=p1}
C {lab_pin.sym} 1300 -500 0 0 {name=l187 lab=n1}
C {lab_pin.sym} 1300 -530 0 0 {name=l188 lab=vss}
C {pfet.sym} 1280 -680 0 0 {name=Nff_p_n3 model=pmos_lvt nfin=1 comment="1 fin: gated by p1, so it passes n1 only while n1 leads n3"}
C {lab_pin.sym} 1300 -710 0 0 {name=l189 lab=n3}
C {lab_pin.sym} 1260 -680 0 0 {name=l190 lab=p1}
C {lab_pin.sym} 1300 -650 0 0 {name=l191 lab=n1}
C {lab_pin.sym} 1300 -680 0 0 {name=l192 lab=vdd}
T {feed-forward} 1940 -1170 0 0 0.2 0.2 {}
C {nfet.sym} 1980 -950 0 0 {name=Nff_n_p4 model=nmos_lvt nfin=1 comment="1 fin: gated by n2, so it passes p2 only while p2 leads p4"}
C {lab_pin.sym} 2000 -980 0 0 {name=l193 lab=p4}
C {lab_pin.sym} 1960 -950 0 0 {name=l194 lab=n2}
C {lab_pin.sym} 2000 -920 0 0 {name=l195 lab=p2}
C {lab_pin.sym} 2000 -950 0 0 {name=l196 lab=vss}
C {pfet.sym} 1980 -1100 0 0 {name=Nff_p_p4 model=pmos_lvt nfin=1 comment="1 fin: gated by n2, so it passes p2 only while p2 leads p4"}
C {lab_pin.sym} 2000 -1130 0 0 {name=l197 lab=p4}
C {lab_pin.sym} 1960 -1100 0 0 {name=l198 lab=n2}
C {lab_pin.sym} 2000 -1070 0 0 {name=l199 lab=p2}
C {lab_pin.sym} 2000 -1100 0 0 {name=l200 lab=vdd}
T {feed-forward} 1940 -750 0 0 0.2 0.2 {}
C {nfet.sym} 1980 -530 0 0 {name=Nff_n_n4 model=nmos_lvt nfin=1 comment="1 fin: gated by p2, so it passes n2 only while n2 leads n4"}
C {lab_pin.sym} 2000 -560 0 0 {name=l201 lab=n4}
C {lab_pin.sym} 1960 -530 0 0 {name=l202 lab=p2}
C {lab_pin.sym} 2000 -500 0 0 {name=l203 lab=n2}
C {lab_pin.sym} 2000 -530 0 0 {name=l204 lab=vss}
C {pfet.sym} 1980 -680 0 0 {name=Nff_p_n4 model=pmos_lvt nfin=1 comment="1 fin: gated by p2, so it passes n2 only while n2 leads n4"}
C {lab_pin.sym} 2000 -710 0 0 {name=l205 lab=n4}
C {lab_pin.sym} 1960 -680 0 0 {name=l206 lab=p2}
C {lab_pin.sym} 2000 -650 0 0 {name=l207 lab=n2}
C {lab_pin.sym} 2000 -680 0 0 {name=l208 lab=vdd}
T {------------------------------------------------------------
band bank (band 0 fastest, band 15 slowest)
------------------------------------------------------------} -600 -260 0 0 0.3 0.3 {}
C {cap.sym} -580 -120 0 0 {name=Cb_p1_0 value=2.69f comment="2.69 fF: weight 1 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} -580 -150 0 0 {name=l209 lab=p1}
C {lab_pin.sym} -580 -90 0 0 {name=l210 lab=p1_b0}
C {nfet.sym} -600 -10 0 0 {name=Nsw_p1_0 model=nmos_lvt nfin=4 comment="4 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} -580 -40 0 0 {name=l211 lab=p1_b0}
C {lab_pin.sym} -620 -10 0 0 {name=l212 lab=band0}
C {lab_pin.sym} -580 20 0 0 {name=l213 lab=vss}
C {lab_pin.sym} -580 -10 0 0 {name=l214 lab=vss}
C {cap.sym} -440 -120 0 0 {name=Cb_p1_1 value=5.38f comment="5.38 fF: weight 2 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} -440 -150 0 0 {name=l215 lab=p1}
C {lab_pin.sym} -440 -90 0 0 {name=l216 lab=p1_b1}
C {nfet.sym} -460 -10 0 0 {name=Nsw_p1_1 model=nmos_lvt nfin=8 comment="8 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} -440 -40 0 0 {name=l217 lab=p1_b1}
C {lab_pin.sym} -480 -10 0 0 {name=l218 lab=band1}
C {lab_pin.sym} -440 20 0 0 {name=l219 lab=vss}
C {lab_pin.sym} -440 -10 0 0 {name=l220 lab=vss}
C {cap.sym} -300 -120 0 0 {name=Cb_p1_2 value=10.75f comment="10.75 fF: weight 4 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} -300 -150 0 0 {name=l221 lab=p1}
C {lab_pin.sym} -300 -90 0 0 {name=l222 lab=p1_b2}
C {nfet.sym} -320 -10 0 0 {name=Nsw_p1_2 model=nmos_lvt nfin=16 comment="16 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} -300 -40 0 0 {name=l223 lab=p1_b2}
C {lab_pin.sym} -340 -10 0 0 {name=l224 lab=band2}
C {lab_pin.sym} -300 20 0 0 {name=l225 lab=vss}
C {lab_pin.sym} -300 -10 0 0 {name=l226 lab=vss}
C {cap.sym} -160 -120 0 0 {name=Cb_p1_3 value=21.5f comment="21.5 fF: weight 8 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} -160 -150 0 0 {name=l227 lab=p1}
C {lab_pin.sym} -160 -90 0 0 {name=l228 lab=p1_b3}
C {nfet.sym} -180 -10 0 0 {name=Nsw_p1_3 model=nmos_lvt nfin=32 comment="32 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} -160 -40 0 0 {name=l229 lab=p1_b3}
C {lab_pin.sym} -200 -10 0 0 {name=l230 lab=band3}
C {lab_pin.sym} -160 20 0 0 {name=l231 lab=vss}
C {lab_pin.sym} -160 -10 0 0 {name=l232 lab=vss}
C {cap.sym} -580 140 0 0 {name=Cb_n1_0 value=2.69f comment="2.69 fF: weight 1 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} -580 110 0 0 {name=l233 lab=n1}
C {lab_pin.sym} -580 170 0 0 {name=l234 lab=n1_b0}
C {nfet.sym} -600 250 0 0 {name=Nsw_n1_0 model=nmos_lvt nfin=4 comment="4 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} -580 220 0 0 {name=l235 lab=n1_b0}
C {lab_pin.sym} -620 250 0 0 {name=l236 lab=band0}
C {lab_pin.sym} -580 280 0 0 {name=l237 lab=vss}
C {lab_pin.sym} -580 250 0 0 {name=l238 lab=vss}
C {cap.sym} -440 140 0 0 {name=Cb_n1_1 value=5.38f comment="5.38 fF: weight 2 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} -440 110 0 0 {name=l239 lab=n1}
C {lab_pin.sym} -440 170 0 0 {name=l240 lab=n1_b1}
C {nfet.sym} -460 250 0 0 {name=Nsw_n1_1 model=nmos_lvt nfin=8 comment="8 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} -440 220 0 0 {name=l241 lab=n1_b1}
C {lab_pin.sym} -480 250 0 0 {name=l242 lab=band1}
C {lab_pin.sym} -440 280 0 0 {name=l243 lab=vss}
C {lab_pin.sym} -440 250 0 0 {name=l244 lab=vss}
C {cap.sym} -300 140 0 0 {name=Cb_n1_2 value=10.75f comment="10.75 fF: weight 4 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} -300 110 0 0 {name=l245 lab=n1}
C {lab_pin.sym} -300 170 0 0 {name=l246 lab=n1_b2}
C {nfet.sym} -320 250 0 0 {name=Nsw_n1_2 model=nmos_lvt nfin=16 comment="16 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} -300 220 0 0 {name=l247 lab=n1_b2}
C {lab_pin.sym} -340 250 0 0 {name=l248 lab=band2}
C {lab_pin.sym} -300 280 0 0 {name=l249 lab=vss}
C {lab_pin.sym} -300 250 0 0 {name=l250 lab=vss}
C {cap.sym} -160 140 0 0 {name=Cb_n1_3 value=21.5f comment="21.5 fF: weight 8 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} -160 110 0 0 {name=l251 lab=n1}
C {lab_pin.sym} -160 170 0 0 {name=l252 lab=n1_b3}
C {nfet.sym} -180 250 0 0 {name=Nsw_n1_3 model=nmos_lvt nfin=32 comment="32 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} -160 220 0 0 {name=l253 lab=n1_b3}
C {lab_pin.sym} -200 250 0 0 {name=l254 lab=band3}
C {lab_pin.sym} -160 280 0 0 {name=l255 lab=vss}
C {lab_pin.sym} -160 250 0 0 {name=l256 lab=vss}
C {cap.sym} 120 -120 0 0 {name=Cb_p2_0 value=2.69f comment="2.69 fF: weight 1 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 120 -150 0 0 {name=l257 lab=p2}
C {lab_pin.sym} 120 -90 0 0 {name=l258 lab=p2_b0}
C {nfet.sym} 100 -10 0 0 {name=Nsw_p2_0 model=nmos_lvt nfin=4 comment="4 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 120 -40 0 0 {name=l259 lab=p2_b0}
C {lab_pin.sym} 80 -10 0 0 {name=l260 lab=band0}
C {lab_pin.sym} 120 20 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 120 -10 0 0 {name=l262 lab=vss}
C {cap.sym} 260 -120 0 0 {name=Cb_p2_1 value=5.38f comment="5.38 fF: weight 2 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 260 -150 0 0 {name=l263 lab=p2}
C {lab_pin.sym} 260 -90 0 0 {name=l264 lab=p2_b1}
C {nfet.sym} 240 -10 0 0 {name=Nsw_p2_1 model=nmos_lvt nfin=8 comment="8 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 260 -40 0 0 {name=l265 lab=p2_b1}
C {lab_pin.sym} 220 -10 0 0 {name=l266 lab=band1}
C {lab_pin.sym} 260 20 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 260 -10 0 0 {name=l268 lab=vss}
C {cap.sym} 400 -120 0 0 {name=Cb_p2_2 value=10.75f comment="10.75 fF: weight 4 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 400 -150 0 0 {name=l269 lab=p2}
C {lab_pin.sym} 400 -90 0 0 {name=l270 lab=p2_b2}
C {nfet.sym} 380 -10 0 0 {name=Nsw_p2_2 model=nmos_lvt nfin=16 comment="16 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 400 -40 0 0 {name=l271 lab=p2_b2}
C {lab_pin.sym} 360 -10 0 0 {name=l272 lab=band2}
C {lab_pin.sym} 400 20 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 400 -10 0 0 {name=l274 lab=vss}
C {cap.sym} 540 -120 0 0 {name=Cb_p2_3 value=21.5f comment="21.5 fF: weight 8 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 540 -150 0 0 {name=l275 lab=p2}
C {lab_pin.sym} 540 -90 0 0 {name=l276 lab=p2_b3}
C {nfet.sym} 520 -10 0 0 {name=Nsw_p2_3 model=nmos_lvt nfin=32 comment="32 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 540 -40 0 0 {name=l277 lab=p2_b3}
C {lab_pin.sym} 500 -10 0 0 {name=l278 lab=band3}
C {lab_pin.sym} 540 20 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 540 -10 0 0 {name=l280 lab=vss}
C {cap.sym} 120 140 0 0 {name=Cb_n2_0 value=2.69f comment="2.69 fF: weight 1 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 120 110 0 0 {name=l281 lab=n2}
C {lab_pin.sym} 120 170 0 0 {name=l282 lab=n2_b0}
C {nfet.sym} 100 250 0 0 {name=Nsw_n2_0 model=nmos_lvt nfin=4 comment="4 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 120 220 0 0 {name=l283 lab=n2_b0}
C {lab_pin.sym} 80 250 0 0 {name=l284 lab=band0}
C {lab_pin.sym} 120 280 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 120 250 0 0 {name=l286 lab=vss}
C {cap.sym} 260 140 0 0 {name=Cb_n2_1 value=5.38f comment="5.38 fF: weight 2 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 260 110 0 0 {name=l287 lab=n2}
C {lab_pin.sym} 260 170 0 0 {name=l288 lab=n2_b1}
C {nfet.sym} 240 250 0 0 {name=Nsw_n2_1 model=nmos_lvt nfin=8 comment="8 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 260 220 0 0 {name=l289 lab=n2_b1}
C {lab_pin.sym} 220 250 0 0 {name=l290 lab=band1}
C {lab_pin.sym} 260 280 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 260 250 0 0 {name=l292 lab=vss}
C {cap.sym} 400 140 0 0 {name=Cb_n2_2 value=10.75f comment="10.75 fF: weight 4 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 400 110 0 0 {name=l293 lab=n2}
C {lab_pin.sym} 400 170 0 0 {name=l294 lab=n2_b2}
C {nfet.sym} 380 250 0 0 {name=Nsw_n2_2 model=nmos_lvt nfin=16 comment="16 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 400 220 0 0 {name=l295 lab=n2_b2}
C {lab_pin.sym} 360 250 0 0 {name=l296 lab=band2}
C {lab_pin.sym} 400 280 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 400 250 0 0 {name=l298 lab=vss}
C {cap.sym} 540 140 0 0 {name=Cb_n2_3 value=21.5f comment="21.5 fF: weight 8 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 540 110 0 0 {name=l299 lab=n2}
C {lab_pin.sym} 540 170 0 0 {name=l300 lab=n2_b3}
C {nfet.sym} 520 250 0 0 {name=Nsw_n2_3 model=nmos_lvt nfin=32 comment="32 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 540 220 0 0 {name=l301 lab=n2_b3}
C {lab_pin.sym} 500 250 0 0 {name=l302 lab=band3}
C {lab_pin.sym} 540 280 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 540 250 0 0 {name=l304 lab=vss}
C {cap.sym} 820 -120 0 0 {name=Cb_p3_0 value=2.69f comment="2.69 fF: weight 1 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 820 -150 0 0 {name=l305 lab=p3}
C {lab_pin.sym} 820 -90 0 0 {name=l306 lab=p3_b0}
C {nfet.sym} 800 -10 0 0 {name=Nsw_p3_0 model=nmos_lvt nfin=4 comment="4 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 820 -40 0 0 {name=l307 lab=p3_b0}
C {lab_pin.sym} 780 -10 0 0 {name=l308 lab=band0}
C {lab_pin.sym} 820 20 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 820 -10 0 0 {name=l310 lab=vss}
C {cap.sym} 960 -120 0 0 {name=Cb_p3_1 value=5.38f comment="5.38 fF: weight 2 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 960 -150 0 0 {name=l311 lab=p3}
C {lab_pin.sym} 960 -90 0 0 {name=l312 lab=p3_b1}
C {nfet.sym} 940 -10 0 0 {name=Nsw_p3_1 model=nmos_lvt nfin=8 comment="8 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 960 -40 0 0 {name=l313 lab=p3_b1}
C {lab_pin.sym} 920 -10 0 0 {name=l314 lab=band1}
C {lab_pin.sym} 960 20 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 960 -10 0 0 {name=l316 lab=vss}
C {cap.sym} 1100 -120 0 0 {name=Cb_p3_2 value=10.75f comment="10.75 fF: weight 4 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1100 -150 0 0 {name=l317 lab=p3}
C {lab_pin.sym} 1100 -90 0 0 {name=l318 lab=p3_b2}
C {nfet.sym} 1080 -10 0 0 {name=Nsw_p3_2 model=nmos_lvt nfin=16 comment="16 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1100 -40 0 0 {name=l319 lab=p3_b2}
C {lab_pin.sym} 1060 -10 0 0 {name=l320 lab=band2}
C {lab_pin.sym} 1100 20 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 1100 -10 0 0 {name=l322 lab=vss}
C {cap.sym} 1240 -120 0 0 {name=Cb_p3_3 value=21.5f comment="21.5 fF: weight 8 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1240 -150 0 0 {name=l323 lab=p3}
C {lab_pin.sym} 1240 -90 0 0 {name=l324 lab=p3_b3}
C {nfet.sym} 1220 -10 0 0 {name=Nsw_p3_3 model=nmos_lvt nfin=32 comment="32 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1240 -40 0 0 {name=l325 lab=p3_b3}
C {lab_pin.sym} 1200 -10 0 0 {name=l326 lab=band3}
C {lab_pin.sym} 1240 20 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1240 -10 0 0 {name=l328 lab=vss}
C {cap.sym} 820 140 0 0 {name=Cb_n3_0 value=2.69f comment="2.69 fF: weight 1 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 820 110 0 0 {name=l329 lab=n3}
C {lab_pin.sym} 820 170 0 0 {name=l330 lab=n3_b0}
C {nfet.sym} 800 250 0 0 {name=Nsw_n3_0 model=nmos_lvt nfin=4 comment="4 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 820 220 0 0 {name=l331 lab=n3_b0}
C {lab_pin.sym} 780 250 0 0 {name=l332 lab=band0}
C {lab_pin.sym} 820 280 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l334 lab=vss}
C {cap.sym} 960 140 0 0 {name=Cb_n3_1 value=5.38f comment="5.38 fF: weight 2 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 960 110 0 0 {name=l335 lab=n3}
C {lab_pin.sym} 960 170 0 0 {name=l336 lab=n3_b1}
C {nfet.sym} 940 250 0 0 {name=Nsw_n3_1 model=nmos_lvt nfin=8 comment="8 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 960 220 0 0 {name=l337 lab=n3_b1}
C {lab_pin.sym} 920 250 0 0 {name=l338 lab=band1}
C {lab_pin.sym} 960 280 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 960 250 0 0 {name=l340 lab=vss}
C {cap.sym} 1100 140 0 0 {name=Cb_n3_2 value=10.75f comment="10.75 fF: weight 4 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1100 110 0 0 {name=l341 lab=n3}
C {lab_pin.sym} 1100 170 0 0 {name=l342 lab=n3_b2}
C {nfet.sym} 1080 250 0 0 {name=Nsw_n3_2 model=nmos_lvt nfin=16 comment="16 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1100 220 0 0 {name=l343 lab=n3_b2}
C {lab_pin.sym} 1060 250 0 0 {name=l344 lab=band2}
C {lab_pin.sym} 1100 280 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 1100 250 0 0 {name=l346 lab=vss}
C {cap.sym} 1240 140 0 0 {name=Cb_n3_3 value=21.5f comment="21.5 fF: weight 8 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1240 110 0 0 {name=l347 lab=n3}
C {lab_pin.sym} 1240 170 0 0 {name=l348 lab=n3_b3}
C {nfet.sym} 1220 250 0 0 {name=Nsw_n3_3 model=nmos_lvt nfin=32 comment="32 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1240 220 0 0 {name=l349 lab=n3_b3}
C {lab_pin.sym} 1200 250 0 0 {name=l350 lab=band3}
C {lab_pin.sym} 1240 280 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1240 250 0 0 {name=l352 lab=vss}
C {cap.sym} 1520 -120 0 0 {name=Cb_p4_0 value=2.69f comment="2.69 fF: weight 1 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1520 -150 0 0 {name=l353 lab=p4}
C {lab_pin.sym} 1520 -90 0 0 {name=l354 lab=p4_b0}
C {nfet.sym} 1500 -10 0 0 {name=Nsw_p4_0 model=nmos_lvt nfin=4 comment="4 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1520 -40 0 0 {name=l355 lab=p4_b0}
C {lab_pin.sym} 1480 -10 0 0 {name=l356 lab=band0}
C {lab_pin.sym} 1520 20 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 1520 -10 0 0 {name=l358 lab=vss}
C {cap.sym} 1660 -120 0 0 {name=Cb_p4_1 value=5.38f comment="5.38 fF: weight 2 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1660 -150 0 0 {name=l359 lab=p4}
C {lab_pin.sym} 1660 -90 0 0 {name=l360 lab=p4_b1}
C {nfet.sym} 1640 -10 0 0 {name=Nsw_p4_1 model=nmos_lvt nfin=8 comment="8 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1660 -40 0 0 {name=l361 lab=p4_b1}
C {lab_pin.sym} 1620 -10 0 0 {name=l362 lab=band1}
C {lab_pin.sym} 1660 20 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1660 -10 0 0 {name=l364 lab=vss}
C {cap.sym} 1800 -120 0 0 {name=Cb_p4_2 value=10.75f comment="10.75 fF: weight 4 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1800 -150 0 0 {name=l365 lab=p4}
C {lab_pin.sym} 1800 -90 0 0 {name=l366 lab=p4_b2}
C {nfet.sym} 1780 -10 0 0 {name=Nsw_p4_2 model=nmos_lvt nfin=16 comment="16 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1800 -40 0 0 {name=l367 lab=p4_b2}
C {lab_pin.sym} 1760 -10 0 0 {name=l368 lab=band2}
C {lab_pin.sym} 1800 20 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 1800 -10 0 0 {name=l370 lab=vss}
C {cap.sym} 1940 -120 0 0 {name=Cb_p4_3 value=21.5f comment="21.5 fF: weight 8 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1940 -150 0 0 {name=l371 lab=p4}
C {lab_pin.sym} 1940 -90 0 0 {name=l372 lab=p4_b3}
C {nfet.sym} 1920 -10 0 0 {name=Nsw_p4_3 model=nmos_lvt nfin=32 comment="32 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1940 -40 0 0 {name=l373 lab=p4_b3}
C {lab_pin.sym} 1900 -10 0 0 {name=l374 lab=band3}
C {lab_pin.sym} 1940 20 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1940 -10 0 0 {name=l376 lab=vss}
C {cap.sym} 1520 140 0 0 {name=Cb_n4_0 value=2.69f comment="2.69 fF: weight 1 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1520 110 0 0 {name=l377 lab=n4}
C {lab_pin.sym} 1520 170 0 0 {name=l378 lab=n4_b0}
C {nfet.sym} 1500 250 0 0 {name=Nsw_n4_0 model=nmos_lvt nfin=4 comment="4 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1520 220 0 0 {name=l379 lab=n4_b0}
C {lab_pin.sym} 1480 250 0 0 {name=l380 lab=band0}
C {lab_pin.sym} 1520 280 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l382 lab=vss}
C {cap.sym} 1660 140 0 0 {name=Cb_n4_1 value=5.38f comment="5.38 fF: weight 2 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1660 110 0 0 {name=l383 lab=n4}
C {lab_pin.sym} 1660 170 0 0 {name=l384 lab=n4_b1}
C {nfet.sym} 1640 250 0 0 {name=Nsw_n4_1 model=nmos_lvt nfin=8 comment="8 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1660 220 0 0 {name=l385 lab=n4_b1}
C {lab_pin.sym} 1620 250 0 0 {name=l386 lab=band1}
C {lab_pin.sym} 1660 280 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 1660 250 0 0 {name=l388 lab=vss}
C {cap.sym} 1800 140 0 0 {name=Cb_n4_2 value=10.75f comment="10.75 fF: weight 4 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1800 110 0 0 {name=l389 lab=n4}
C {lab_pin.sym} 1800 170 0 0 {name=l390 lab=n4_b2}
C {nfet.sym} 1780 250 0 0 {name=Nsw_n4_2 model=nmos_lvt nfin=16 comment="16 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1800 220 0 0 {name=l391 lab=n4_b2}
C {lab_pin.sym} 1760 250 0 0 {name=l392 lab=band2}
C {lab_pin.sym} 1800 280 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 1800 250 0 0 {name=l394 lab=vss}
C {cap.sym} 1940 140 0 0 {name=Cb_n4_3 value=21.5f comment="21.5 fF: weight 8 of the band bank, sets band 15 under 2.5 GHz at ff"}
C {lab_pin.sym} 1940 110 0 0 {name=l395 lab=n4}
C {lab_pin.sym} 1940 170 0 0 {name=l396 lab=n4_b3}
C {nfet.sym} 1920 250 0 0 {name=Nsw_n4_3 model=nmos_lvt nfin=32 comment="32 fins: RC about 4 ps with its capacitor, small load when off"}
C {lab_pin.sym} 1940 220 0 0 {name=l397 lab=n4_b3}
C {lab_pin.sym} 1900 250 0 0 {name=l398 lab=band3}
C {lab_pin.sym} 1940 280 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 1940 250 0 0 {name=l400 lab=vss}
T {------------------------------------------------------------
vctrl to current converter and ring supplies
------------------------------------------------------------} -600 440 0 0 0.3 0.3 {}
C {nfet.sym} -600 640 0 0 {name=Ntune_n model=nmos_slvt nfin=5 comment="5 fins slvt: n half of the tuning pair, Kvco/f near 1.3 /V, under 1.5 /V at ff"}
C {lab_pin.sym} -580 610 0 0 {name=l401 lab=vbp}
C {lab_pin.sym} -620 640 0 0 {name=l402 lab=vctrl}
C {lab_pin.sym} -580 670 0 0 {name=l403 lab=vss}
C {lab_pin.sym} -580 640 0 0 {name=l404 lab=vss}
C {pfet.sym} -400 640 0 0 {name=Ntune_p model=pmos_slvt nfin=5 comment="5 fins slvt: p half, its gain falls as the n half rises, so the sum stays flat"}
C {lab_pin.sym} -380 610 0 0 {name=l405 lab=vbp}
C {lab_pin.sym} -420 640 0 0 {name=l406 lab=vctrl}
C {lab_pin.sym} -380 670 0 0 {name=l407 lab=vsp}
C {lab_pin.sym} -380 640 0 0 {name=l408 lab=vdd}
C {res.sym} -400 510 0 0 {name=Rtune_p value=2k comment="2k: softens the p half where it is strongest, at the low end of the window"}
C {lab_pin.sym} -400 480 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} -400 540 0 0 {name=l410 lab=vsp}
C {nfet.sym} -200 640 0 0 {name=Nfix_top model=nmos_lvt nfin=8 comment="8 fins: fixed share of the reference, stacked against flicker"}
C {lab_pin.sym} -180 610 0 0 {name=l411 lab=vbp}
C {lab_pin.sym} -220 640 0 0 {name=l412 lab=vco_en}
C {lab_pin.sym} -180 670 0 0 {name=l413 lab=vfix_mid}
C {lab_pin.sym} -180 640 0 0 {name=l414 lab=vss}
C {nfet.sym} -200 760 0 0 {name=Nfix_bot model=nmos_lvt nfin=8 comment="8 fins: lower half of the fixed stack, also off while vco_en is low"}
C {lab_pin.sym} -180 730 0 0 {name=l415 lab=vfix_mid}
C {lab_pin.sym} -220 760 0 0 {name=l416 lab=vco_en}
C {lab_pin.sym} -180 790 0 0 {name=l417 lab=vss}
C {lab_pin.sym} -180 760 0 0 {name=l418 lab=vss}
C {pfet.sym} 0 640 0 0 {name=Nref_p model=pmos_lvt nfin=32 comment="32 fins: holds vbp near 0.35 V, so Ntune_n stays saturated at the top of the window"}
C {lab_pin.sym} 20 610 0 0 {name=l419 lab=vbp}
C {lab_pin.sym} -20 640 0 0 {name=l420 lab=vbp}
C {lab_pin.sym} 20 670 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l422 lab=vdd}
C {pfet.sym} 200 640 0 0 {name=Nhead model=pmos_lvt nfin=84 comment="84 fins: head source, 2.6 times the reference, sets the top of band 0 at ss"}
C {lab_pin.sym} 220 610 0 0 {name=l423 lab=vhead}
C {lab_pin.sym} 180 640 0 0 {name=l424 lab=vbp}
C {lab_pin.sym} 220 670 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 220 640 0 0 {name=l426 lab=vdd}
C {pfet.sym} 400 640 0 0 {name=Nmir_p model=pmos_lvt nfin=32 comment="32 fins: copies the reference into the tail bias"}
C {lab_pin.sym} 420 610 0 0 {name=l427 lab=vbn}
C {lab_pin.sym} 380 640 0 0 {name=l428 lab=vbp}
C {lab_pin.sym} 420 670 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 420 640 0 0 {name=l430 lab=vdd}
C {nfet.sym} 600 760 0 0 {name=Nref_n model=nmos_lvt nfin=32 comment="32 fins: tail bias diode, same density as the tail source"}
C {lab_pin.sym} 620 730 0 0 {name=l431 lab=vbn}
C {lab_pin.sym} 580 760 0 0 {name=l432 lab=vbn}
C {lab_pin.sym} 620 790 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 620 760 0 0 {name=l434 lab=vss}
C {nfet.sym} 800 760 0 0 {name=Ntail model=nmos_lvt nfin=84 comment="84 fins: tail source, same current as the head, so both edges are starved alike"}
C {lab_pin.sym} 820 730 0 0 {name=l435 lab=vtail}
C {lab_pin.sym} 780 760 0 0 {name=l436 lab=vbn}
C {lab_pin.sym} 820 790 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 820 760 0 0 {name=l438 lab=vss}
T {------------------------------------------------------------
enable and output buffers
------------------------------------------------------------} -600 920 0 0 0.3 0.3 {}
C {pfet.sym} -600 1040 0 0 {name=Np_enb model=pmos_rvt nfin=2 comment="2 fins: drives the gates of the gating stack on n1"}
C {lab_pin.sym} -580 1010 0 0 {name=l439 lab=vco_enb}
C {lab_pin.sym} -620 1040 0 0 {name=l440 lab=vco_en}
C {lab_pin.sym} -580 1070 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} -580 1040 0 0 {name=l442 lab=vdd}
C {nfet.sym} -600 1160 0 0 {name=Nn_enb model=nmos_rvt nfin=2 comment="2 fins: drives the gates of the gating stack on n1"}
C {lab_pin.sym} -580 1130 0 0 {name=l443 lab=vco_enb}
C {lab_pin.sym} -620 1160 0 0 {name=l444 lab=vco_en}
C {lab_pin.sym} -580 1190 0 0 {name=l445 lab=vss}
C {lab_pin.sym} -580 1160 0 0 {name=l446 lab=vss}
C {pfet.sym} -200 1040 0 0 {name=Np_outp1 model=pmos_lvt nfin=4 comment="4 fins: light load on the ring node"}
C {lab_pin.sym} -180 1010 0 0 {name=l447 lab=outp_pre}
C {lab_pin.sym} -220 1040 0 0 {name=l448 lab=p4}
C {lab_pin.sym} -180 1070 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} -180 1040 0 0 {name=l450 lab=vdd}
C {nfet.sym} -200 1160 0 0 {name=Nn_outp1 model=nmos_lvt nfin=4 comment="4 fins: light load on the ring node"}
C {lab_pin.sym} -180 1130 0 0 {name=l451 lab=outp_pre}
C {lab_pin.sym} -220 1160 0 0 {name=l452 lab=p4}
C {lab_pin.sym} -180 1190 0 0 {name=l453 lab=vss}
C {lab_pin.sym} -180 1160 0 0 {name=l454 lab=vss}
C {pfet.sym} 0 1040 0 0 {name=Np_outp2 model=pmos_lvt nfin=8 comment="8 fins: restores full swing into the next block"}
C {lab_pin.sym} 20 1010 0 0 {name=l455 lab=outp}
C {lab_pin.sym} -20 1040 0 0 {name=l456 lab=outp_pre}
C {lab_pin.sym} 20 1070 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l458 lab=vdd}
C {nfet.sym} 0 1160 0 0 {name=Nn_outp2 model=nmos_lvt nfin=8 comment="8 fins: restores full swing into the next block"}
C {lab_pin.sym} 20 1130 0 0 {name=l459 lab=outp}
C {lab_pin.sym} -20 1160 0 0 {name=l460 lab=outp_pre}
C {lab_pin.sym} 20 1190 0 0 {name=l461 lab=vss}
C {lab_pin.sym} 20 1160 0 0 {name=l462 lab=vss}
C {pfet.sym} 600 1040 0 0 {name=Np_outn1 model=pmos_lvt nfin=4 comment="4 fins: light load on the ring node"}
C {lab_pin.sym} 620 1010 0 0 {name=l463 lab=outn_pre}
C {lab_pin.sym} 580 1040 0 0 {name=l464 lab=n4}
C {lab_pin.sym} 620 1070 0 0 {name=l465 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l466 lab=vdd}
C {nfet.sym} 600 1160 0 0 {name=Nn_outn1 model=nmos_lvt nfin=4 comment="4 fins: light load on the ring node"}
C {lab_pin.sym} 620 1130 0 0 {name=l467 lab=outn_pre}
C {lab_pin.sym} 580 1160 0 0 {name=l468 lab=n4}
C {lab_pin.sym} 620 1190 0 0 {name=l469 lab=vss}
C {lab_pin.sym} 620 1160 0 0 {name=l470 lab=vss}
C {pfet.sym} 800 1040 0 0 {name=Np_outn2 model=pmos_lvt nfin=8 comment="8 fins: restores full swing into the next block"}
C {lab_pin.sym} 820 1010 0 0 {name=l471 lab=outn}
C {lab_pin.sym} 780 1040 0 0 {name=l472 lab=outn_pre}
C {lab_pin.sym} 820 1070 0 0 {name=l473 lab=vdd}
C {lab_pin.sym} 820 1040 0 0 {name=l474 lab=vdd}
C {nfet.sym} 800 1160 0 0 {name=Nn_outn2 model=nmos_lvt nfin=8 comment="8 fins: restores full swing into the next block"}
C {lab_pin.sym} 820 1130 0 0 {name=l475 lab=outn}
C {lab_pin.sym} 780 1160 0 0 {name=l476 lab=outn_pre}
C {lab_pin.sym} 820 1190 0 0 {name=l477 lab=vss}
C {lab_pin.sym} 820 1160 0 0 {name=l478 lab=vss}
