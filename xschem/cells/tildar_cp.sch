v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tildar_cp.sch: charge pump with trim and tracking} -1600 -1100 0 0 0.4 0.4 {}
C {ipin.sym} -1600 -1040 0 0 {name=p1 lab=up}
C {ipin.sym} -1600 -1020 0 0 {name=p2 lab=upb}
C {ipin.sym} -1600 -1000 0 0 {name=p3 lab=dn}
C {ipin.sym} -1600 -980 0 0 {name=p4 lab=dnb}
C {ipin.sym} -1700 -960 0 0 {name=p17 lab=trim5}
C {ipin.sym} -1600 -960 0 0 {name=p5 lab=trim4}
C {ipin.sym} -1600 -940 0 0 {name=p6 lab=trim3}
C {ipin.sym} -1600 -920 0 0 {name=p7 lab=trim2}
C {ipin.sym} -1600 -900 0 0 {name=p8 lab=trim1}
C {ipin.sym} -1600 -880 0 0 {name=p9 lab=trim0}
C {ipin.sym} -1600 -860 0 0 {name=p10 lab=track_en}
C {ipin.sym} -1600 -840 0 0 {name=p11 lab=cp_en}
C {ipin.sym} -1600 -820 0 0 {name=p12 lab=icp}
C {ipin.sym} -1600 -800 0 0 {name=p13 lab=vref}
C {opin.sym} -1600 -780 0 0 {name=p14 lab=vctrl}
C {iopin.sym} -1600 -760 0 0 {name=p15 lab=vdd}
C {iopin.sym} -1600 -740 0 0 {name=p16 lab=vss}
T {reference diode and trim DAC} -1240 -920 0 0 0.3 0.3 {}
C {nfet.sym} -1200 -700 0 0 {name=Nref_upper model=nmos_slvt nfin=8 comment="8 fins: 12.5 uA diode, 8 units of the DAC unit"}
C {lab_pin.sym} -1180 -730 0 0 {name=l1 lab=icp}
C {lab_pin.sym} -1220 -700 0 0 {name=l2 lab=icp}
C {lab_pin.sym} -1180 -670 0 0 {name=l3 lab=ref_mid}
C {lab_pin.sym} -1180 -700 0 0 {name=l4 lab=vss}
C {nfet.sym} -1200 -570 0 0 {name=Nref_lower model=nmos_rvt nfin=8 comment="8 fins: rvt under slvt forms a self-cascode"}
C {lab_pin.sym} -1180 -600 0 0 {name=l5 lab=ref_mid}
C {lab_pin.sym} -1220 -570 0 0 {name=l6 lab=icp}
C {lab_pin.sym} -1180 -540 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -1180 -570 0 0 {name=l8 lab=vss}
C {nfet.sym} -1050 -830 0 0 {name=Ntrim0 model=nmos_slvt nfin=1 comment="1 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} -1030 -860 0 0 {name=l9 lab=dac_sum}
C {lab_pin.sym} -1070 -830 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} -1030 -800 0 0 {name=l11 lab=leg0}
C {lab_pin.sym} -1030 -830 0 0 {name=l12 lab=vss}
C {nfet.sym} -1050 -700 0 0 {name=Nleg0_upper model=nmos_slvt nfin=1 comment="1 fins: weight 1 of 1.56 uA"}
C {lab_pin.sym} -1030 -730 0 0 {name=l13 lab=leg0}
C {lab_pin.sym} -1070 -700 0 0 {name=l14 lab=icp}
C {lab_pin.sym} -1030 -670 0 0 {name=l15 lab=leg0_mid}
C {lab_pin.sym} -1030 -700 0 0 {name=l16 lab=vss}
C {nfet.sym} -1050 -570 0 0 {name=Nleg0_lower model=nmos_rvt nfin=1 comment="1 fins: matches Nref_lower density"}
C {lab_pin.sym} -1030 -600 0 0 {name=l17 lab=leg0_mid}
C {lab_pin.sym} -1070 -570 0 0 {name=l18 lab=icp}
C {lab_pin.sym} -1030 -540 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -1030 -570 0 0 {name=l20 lab=vss}
C {nfet.sym} -900 -830 0 0 {name=Ntrim1 model=nmos_slvt nfin=1 comment="1 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} -880 -860 0 0 {name=l21 lab=dac_sum}
C {lab_pin.sym} -920 -830 0 0 {name=l22 lab=trim1}
C {lab_pin.sym} -880 -800 0 0 {name=l23 lab=leg1}
C {lab_pin.sym} -880 -830 0 0 {name=l24 lab=vss}
C {nfet.sym} -900 -700 0 0 {name=Nleg1_upper model=nmos_slvt nfin=2 comment="2 fins: weight 2 of 1.56 uA"}
C {lab_pin.sym} -880 -730 0 0 {name=l25 lab=leg1}
C {lab_pin.sym} -920 -700 0 0 {name=l26 lab=icp}
C {lab_pin.sym} -880 -670 0 0 {name=l27 lab=leg1_mid}
C {lab_pin.sym} -880 -700 0 0 {name=l28 lab=vss}
C {nfet.sym} -900 -570 0 0 {name=Nleg1_lower model=nmos_rvt nfin=2 comment="2 fins: matches Nref_lower density"}
C {lab_pin.sym} -880 -600 0 0 {name=l29 lab=leg1_mid}
C {lab_pin.sym} -920 -570 0 0 {name=l30 lab=icp}
C {lab_pin.sym} -880 -540 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -880 -570 0 0 {name=l32 lab=vss}
C {nfet.sym} -750 -830 0 0 {name=Ntrim2 model=nmos_slvt nfin=2 comment="2 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} -730 -860 0 0 {name=l33 lab=dac_sum}
C {lab_pin.sym} -770 -830 0 0 {name=l34 lab=trim2}
C {lab_pin.sym} -730 -800 0 0 {name=l35 lab=leg2}
C {lab_pin.sym} -730 -830 0 0 {name=l36 lab=vss}
C {nfet.sym} -750 -700 0 0 {name=Nleg2_upper model=nmos_slvt nfin=4 comment="4 fins: weight 4 of 1.56 uA"}
C {lab_pin.sym} -730 -730 0 0 {name=l37 lab=leg2}
C {lab_pin.sym} -770 -700 0 0 {name=l38 lab=icp}
C {lab_pin.sym} -730 -670 0 0 {name=l39 lab=leg2_mid}
C {lab_pin.sym} -730 -700 0 0 {name=l40 lab=vss}
C {nfet.sym} -750 -570 0 0 {name=Nleg2_lower model=nmos_rvt nfin=4 comment="4 fins: matches Nref_lower density"}
C {lab_pin.sym} -730 -600 0 0 {name=l41 lab=leg2_mid}
C {lab_pin.sym} -770 -570 0 0 {name=l42 lab=icp}
C {lab_pin.sym} -730 -540 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -730 -570 0 0 {name=l44 lab=vss}
C {nfet.sym} -600 -830 0 0 {name=Ntrim3 model=nmos_slvt nfin=4 comment="4 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} -580 -860 0 0 {name=l45 lab=dac_sum}
C {lab_pin.sym} -620 -830 0 0 {name=l46 lab=trim3}
C {lab_pin.sym} -580 -800 0 0 {name=l47 lab=leg3}
C {lab_pin.sym} -580 -830 0 0 {name=l48 lab=vss}
C {nfet.sym} -600 -700 0 0 {name=Nleg3_upper model=nmos_slvt nfin=8 comment="8 fins: weight 8 of 1.56 uA"}
C {lab_pin.sym} -580 -730 0 0 {name=l49 lab=leg3}
C {lab_pin.sym} -620 -700 0 0 {name=l50 lab=icp}
C {lab_pin.sym} -580 -670 0 0 {name=l51 lab=leg3_mid}
C {lab_pin.sym} -580 -700 0 0 {name=l52 lab=vss}
C {nfet.sym} -600 -570 0 0 {name=Nleg3_lower model=nmos_rvt nfin=8 comment="8 fins: matches Nref_lower density"}
C {lab_pin.sym} -580 -600 0 0 {name=l53 lab=leg3_mid}
C {lab_pin.sym} -620 -570 0 0 {name=l54 lab=icp}
C {lab_pin.sym} -580 -540 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -580 -570 0 0 {name=l56 lab=vss}
C {nfet.sym} -450 -830 0 0 {name=Ntrim4 model=nmos_slvt nfin=8 comment="8 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} -430 -860 0 0 {name=l57 lab=dac_sum}
C {lab_pin.sym} -470 -830 0 0 {name=l58 lab=trim4}
C {lab_pin.sym} -430 -800 0 0 {name=l59 lab=leg4}
C {lab_pin.sym} -430 -830 0 0 {name=l60 lab=vss}
C {nfet.sym} -450 -700 0 0 {name=Nleg4_upper model=nmos_slvt nfin=16 comment="16 fins: weight 16 of 1.56 uA"}
C {lab_pin.sym} -430 -730 0 0 {name=l61 lab=leg4}
C {lab_pin.sym} -470 -700 0 0 {name=l62 lab=icp}
C {lab_pin.sym} -430 -670 0 0 {name=l63 lab=leg4_mid}
C {lab_pin.sym} -430 -700 0 0 {name=l64 lab=vss}
C {nfet.sym} -450 -570 0 0 {name=Nleg4_lower model=nmos_rvt nfin=16 comment="16 fins: matches Nref_lower density"}
C {lab_pin.sym} -430 -600 0 0 {name=l65 lab=leg4_mid}
C {lab_pin.sym} -470 -570 0 0 {name=l66 lab=icp}
C {lab_pin.sym} -430 -540 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -430 -570 0 0 {name=l68 lab=vss}
C {nfet.sym} -150 -830 0 0 {name=Ntrim5 model=nmos_slvt nfin=16 comment="16 fins: scaled with its leg for an equal drop"}
C {lab_pin.sym} -130 -860 0 0 {name=l219 lab=dac_sum}
C {lab_pin.sym} -170 -830 0 0 {name=l220 lab=trim5}
C {lab_pin.sym} -130 -800 0 0 {name=l221 lab=leg5}
C {lab_pin.sym} -130 -830 0 0 {name=l222 lab=vss}
C {nfet.sym} -150 -700 0 0 {name=Nleg5_upper model=nmos_slvt nfin=32 comment="32 fins: weight 32 of 1.56 uA"}
C {lab_pin.sym} -130 -730 0 0 {name=l223 lab=leg5}
C {lab_pin.sym} -170 -700 0 0 {name=l224 lab=icp}
C {lab_pin.sym} -130 -670 0 0 {name=l225 lab=leg5_mid}
C {lab_pin.sym} -130 -700 0 0 {name=l226 lab=vss}
C {nfet.sym} -150 -570 0 0 {name=Nleg5_lower model=nmos_rvt nfin=32 comment="32 fins: matches Nref_lower density"}
C {lab_pin.sym} -130 -600 0 0 {name=l227 lab=leg5_mid}
C {lab_pin.sym} -170 -570 0 0 {name=l228 lab=icp}
C {lab_pin.sym} -130 -540 0 0 {name=l229 lab=vss}
C {lab_pin.sym} -130 -570 0 0 {name=l230 lab=vss}
C {nfet.sym} -300 -830 0 0 {name=Nenable model=nmos_slvt nfin=8 comment="8 fins: carries the whole DAC current at code 31"}
C {lab_pin.sym} -280 -860 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} -320 -830 0 0 {name=l70 lab=cp_en}
C {lab_pin.sym} -280 -800 0 0 {name=l71 lab=dac_sum}
C {lab_pin.sym} -280 -830 0 0 {name=l72 lab=vss}
T {trimmed current mirrors} -90 -920 0 0 0.3 0.3 {}
C {pfet.sym} -50 -700 0 0 {name=Npdac_upper model=pmos_slvt nfin=32 comment="32 fins: 0.78 uA per fin at code 16 keeps the knee low"}
C {lab_pin.sym} -30 -730 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} -70 -700 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} -30 -670 0 0 {name=l75 lab=pdac_mid}
C {lab_pin.sym} -30 -700 0 0 {name=l76 lab=vdd}
C {pfet.sym} -50 -830 0 0 {name=Npdac_lower model=pmos_rvt nfin=32 comment="32 fins: rvt above slvt forms a self-cascode"}
C {lab_pin.sym} -30 -860 0 0 {name=l77 lab=pdac_mid}
C {lab_pin.sym} -70 -830 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} -30 -800 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} -30 -830 0 0 {name=l80 lab=vdd}
C {pfet.sym} 100 -700 0 0 {name=Ncopy_upper model=pmos_slvt nfin=32 comment="32 fins: 1:1 copy of Npdac for the sink side"}
C {lab_pin.sym} 120 -730 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 80 -700 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 120 -670 0 0 {name=l83 lab=copy_mid}
C {lab_pin.sym} 120 -700 0 0 {name=l84 lab=vdd}
C {pfet.sym} 100 -830 0 0 {name=Ncopy_lower model=pmos_rvt nfin=32 comment="32 fins: same as Npdac_lower"}
C {lab_pin.sym} 120 -860 0 0 {name=l85 lab=copy_mid}
C {lab_pin.sym} 80 -830 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 120 -800 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 120 -830 0 0 {name=l88 lab=vdd}
C {nfet.sym} 100 -570 0 0 {name=Nndac_upper model=nmos_slvt nfin=32 comment="32 fins: sink-side diode at the sink density"}
C {lab_pin.sym} 120 -600 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 80 -570 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 120 -540 0 0 {name=l91 lab=ndac_mid}
C {lab_pin.sym} 120 -570 0 0 {name=l92 lab=vss}
C {nfet.sym} 100 -440 0 0 {name=Nndac_lower model=nmos_rvt nfin=32 comment="32 fins: same density as the sink"}
C {lab_pin.sym} 120 -470 0 0 {name=l93 lab=ndac_mid}
C {lab_pin.sym} 80 -440 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 120 -410 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 120 -440 0 0 {name=l96 lab=vss}
C {pfet.sym} 250 -830 0 0 {name=Npull_vbp model=pmos_lvt nfin=1 comment="1 fin: parks the PMOS mirrors off when disabled"}
C {lab_pin.sym} 270 -860 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 230 -830 0 0 {name=l98 lab=cp_en}
C {lab_pin.sym} 270 -800 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 270 -830 0 0 {name=l100 lab=vdd}
C {nfet.sym} 250 -570 0 0 {name=Npull_vbn model=nmos_lvt nfin=1 comment="1 fin: parks the sink off when disabled"}
C {lab_pin.sym} 270 -600 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 230 -570 0 0 {name=l102 lab=cp_enb}
C {lab_pin.sym} 270 -540 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 270 -570 0 0 {name=l104 lab=vss}
C {pfet.sym} 400 -830 0 0 {name=Nenable_p model=pmos_rvt nfin=1 comment="1 fin: static enable inverter"}
C {lab_pin.sym} 420 -860 0 0 {name=l105 lab=cp_enb}
C {lab_pin.sym} 380 -830 0 0 {name=l106 lab=cp_en}
C {lab_pin.sym} 420 -800 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 420 -830 0 0 {name=l108 lab=vdd}
C {nfet.sym} 400 -570 0 0 {name=Nenable_n model=nmos_rvt nfin=1 comment="1 fin: static enable inverter"}
C {lab_pin.sym} 420 -600 0 0 {name=l109 lab=cp_enb}
C {lab_pin.sym} 380 -570 0 0 {name=l110 lab=cp_en}
C {lab_pin.sym} 420 -540 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 -570 0 0 {name=l112 lab=vss}
T {steered source and sink} 610 -920 0 0 0.3 0.3 {}
C {pfet.sym} 650 -830 0 0 {name=Nup_lower model=pmos_rvt nfin=64 comment="64 fins: 2x Npdac, 50 uA at code 16"}
C {lab_pin.sym} 670 -860 0 0 {name=l113 lab=up_mid}
C {lab_pin.sym} 630 -830 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 670 -800 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 670 -830 0 0 {name=l116 lab=vdd}
C {pfet.sym} 650 -700 0 0 {name=Nup_upper model=pmos_slvt nfin=64 comment="64 fins: 0.78 uA per fin, knee under 0.2 V at ss"}
C {lab_pin.sym} 670 -730 0 0 {name=l117 lab=src_p}
C {lab_pin.sym} 630 -700 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 670 -670 0 0 {name=l119 lab=up_mid}
C {lab_pin.sym} 670 -700 0 0 {name=l120 lab=vdd}
C {pfet.sym} 800 -570 0 0 {name=Nup_out model=pmos_slvt nfin=24 comment="24 fins: about 40 mV drop at the window top at ss"}
C {lab_pin.sym} 820 -600 0 0 {name=l121 lab=vctrl}
C {lab_pin.sym} 780 -570 0 0 {name=l122 lab=upb}
C {lab_pin.sym} 820 -540 0 0 {name=l123 lab=src_p}
C {lab_pin.sym} 820 -570 0 0 {name=l124 lab=vdd}
C {pfet.sym} 500 -570 0 0 {name=Nup_dummy model=pmos_slvt nfin=24 comment="24 fins: mirrors Nup_out so injection matches"}
C {lab_pin.sym} 520 -600 0 0 {name=l125 lab=dummy}
C {lab_pin.sym} 480 -570 0 0 {name=l126 lab=up}
C {lab_pin.sym} 520 -540 0 0 {name=l127 lab=src_p}
C {lab_pin.sym} 520 -570 0 0 {name=l128 lab=vdd}
C {nfet.sym} 800 -440 0 0 {name=Ndn_out model=nmos_slvt nfin=24 comment="24 fins: same drop as Nup_out at the window bottom"}
C {lab_pin.sym} 820 -470 0 0 {name=l129 lab=vctrl}
C {lab_pin.sym} 780 -440 0 0 {name=l130 lab=dn}
C {lab_pin.sym} 820 -410 0 0 {name=l131 lab=src_n}
C {lab_pin.sym} 820 -440 0 0 {name=l132 lab=vss}
C {nfet.sym} 500 -440 0 0 {name=Ndn_dummy model=nmos_slvt nfin=24 comment="24 fins: mirrors Ndn_out"}
C {lab_pin.sym} 520 -470 0 0 {name=l133 lab=dummy}
C {lab_pin.sym} 480 -440 0 0 {name=l134 lab=dnb}
C {lab_pin.sym} 520 -410 0 0 {name=l135 lab=src_n}
C {lab_pin.sym} 520 -440 0 0 {name=l136 lab=vss}
C {nfet.sym} 650 -310 0 0 {name=Nsink_upper model=nmos_slvt nfin=64 comment="64 fins: 2x Nndac, 50 uA at code 16"}
C {lab_pin.sym} 670 -340 0 0 {name=l137 lab=src_n}
C {lab_pin.sym} 630 -310 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 670 -280 0 0 {name=l139 lab=sink_mid}
C {lab_pin.sym} 670 -310 0 0 {name=l140 lab=vss}
C {nfet.sym} 650 -180 0 0 {name=Nsink_lower model=nmos_rvt nfin=64 comment="64 fins: rvt under slvt forms a self-cascode"}
C {lab_pin.sym} 670 -210 0 0 {name=l141 lab=sink_mid}
C {lab_pin.sym} 630 -180 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 670 -150 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 670 -180 0 0 {name=l144 lab=vss}
C {cap.sym} 950 -310 0 0 {name=Cdummy value=50f comment="holds dummy through short one-sided pulses, not on vctrl"}
C {lab_pin.sym} 950 -340 0 0 {name=l145 lab=dummy}
C {lab_pin.sym} 950 -280 0 0 {name=l146 lab=vss}
T {replica amplifier} 1310 -1050 0 0 0.3 0.3 {}
C {nfet.sym} 1350 -700 0 0 {name=Nabias_upper model=nmos_slvt nfin=1 comment="1 fin: one 1.56 uA unit, left on with cp_en low so dummy stays driven"}
C {lab_pin.sym} 1370 -730 0 0 {name=l147 lab=vbpa}
C {lab_pin.sym} 1330 -700 0 0 {name=l148 lab=icp}
C {lab_pin.sym} 1370 -670 0 0 {name=l149 lab=abias_mid}
C {lab_pin.sym} 1370 -700 0 0 {name=l150 lab=vss}
C {nfet.sym} 1350 -570 0 0 {name=Nabias_lower model=nmos_rvt nfin=1 comment="1 fin: self-cascode like Nref"}
C {lab_pin.sym} 1370 -600 0 0 {name=l151 lab=abias_mid}
C {lab_pin.sym} 1330 -570 0 0 {name=l152 lab=icp}
C {lab_pin.sym} 1370 -540 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1370 -570 0 0 {name=l154 lab=vss}
C {pfet.sym} 1500 -960 0 0 {name=Nabias_diode model=pmos_slvt nfin=1 comment="1 fin: single slvt to match the tails at low headroom"}
C {lab_pin.sym} 1520 -990 0 0 {name=l155 lab=vbpa}
C {lab_pin.sym} 1480 -960 0 0 {name=l156 lab=vbpa}
C {lab_pin.sym} 1520 -930 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1520 -960 0 0 {name=l158 lab=vdd}
C {pfet.sym} 1800 -960 0 0 {name=Namp_tail model=pmos_slvt nfin=8 comment="8 fins: 12.5 uA, absorbs the up-down error on dummy"}
C {lab_pin.sym} 1820 -990 0 0 {name=l159 lab=amp_s}
C {lab_pin.sym} 1780 -960 0 0 {name=l160 lab=vbpa}
C {lab_pin.sym} 1820 -930 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1820 -960 0 0 {name=l162 lab=vdd}
C {pfet.sym} 1650 -830 0 0 {name=Namp_in model=pmos_slvt nfin=4 comment="4 fins: weak inversion for gm, 0.3 fF on vctrl"}
C {lab_pin.sym} 1670 -860 0 0 {name=l163 lab=amp_d}
C {lab_pin.sym} 1630 -830 0 0 {name=l164 lab=vctrl}
C {lab_pin.sym} 1670 -800 0 0 {name=l165 lab=amp_s}
C {lab_pin.sym} 1670 -830 0 0 {name=l166 lab=vdd}
C {pfet.sym} 1950 -830 0 0 {name=Namp_fb model=pmos_slvt nfin=4 comment="4 fins: matches Namp_in"}
C {lab_pin.sym} 1970 -860 0 0 {name=l167 lab=dummy}
C {lab_pin.sym} 1930 -830 0 0 {name=l168 lab=dummy}
C {lab_pin.sym} 1970 -800 0 0 {name=l169 lab=amp_s}
C {lab_pin.sym} 1970 -830 0 0 {name=l170 lab=vdd}
C {nfet.sym} 1650 -700 0 0 {name=Namp_load_d model=nmos_lvt nfin=2 comment="2 fins: lvt puts the diode near the window centre, low offset"}
C {lab_pin.sym} 1670 -730 0 0 {name=l171 lab=amp_d}
C {lab_pin.sym} 1630 -700 0 0 {name=l172 lab=amp_d}
C {lab_pin.sym} 1670 -670 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1670 -700 0 0 {name=l174 lab=vss}
C {nfet.sym} 1950 -700 0 0 {name=Namp_load model=nmos_lvt nfin=2 comment="2 fins: matches Namp_load_d"}
C {lab_pin.sym} 1970 -730 0 0 {name=l175 lab=dummy}
C {lab_pin.sym} 1930 -700 0 0 {name=l176 lab=amp_d}
C {lab_pin.sym} 1970 -670 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1970 -700 0 0 {name=l178 lab=vss}
T {tracking branch} 1310 -350 0 0 0.3 0.3 {}
C {pfet.sym} 1350 -130 0 0 {name=Ntrack_copy model=pmos_slvt nfin=1 comment="1 fin: one unit, 1/8 of the reference"}
C {lab_pin.sym} 1370 -160 0 0 {name=l179 lab=track_sw}
C {lab_pin.sym} 1330 -130 0 0 {name=l180 lab=vbpa}
C {lab_pin.sym} 1370 -100 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1370 -130 0 0 {name=l182 lab=vdd}
C {nfet.sym} 1350 0 0 0 {name=Ntrack_en model=nmos_slvt nfin=1 comment="1 fin: gates the tail bias, no drop in the tail itself"}
C {lab_pin.sym} 1370 -30 0 0 {name=l183 lab=track_sw}
C {lab_pin.sym} 1330 0 0 0 {name=l184 lab=track_en}
C {lab_pin.sym} 1370 30 0 0 {name=l185 lab=tbias}
C {lab_pin.sym} 1370 0 0 0 {name=l186 lab=vss}
C {nfet.sym} 1350 130 0 0 {name=Ntrack_diode model=nmos_slvt nfin=1 comment="1 fin: single slvt, same as the tail"}
C {lab_pin.sym} 1370 100 0 0 {name=l187 lab=tbias}
C {lab_pin.sym} 1330 130 0 0 {name=l188 lab=tbias}
C {lab_pin.sym} 1370 160 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1370 130 0 0 {name=l190 lab=vss}
C {nfet.sym} 1500 130 0 0 {name=Ntrack_tail model=nmos_slvt nfin=1 comment="1 fin: tail = 1/8 of Nref sets alpha"}
C {lab_pin.sym} 1520 100 0 0 {name=l191 lab=pair_s}
C {lab_pin.sym} 1480 130 0 0 {name=l192 lab=tbias}
C {lab_pin.sym} 1520 160 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1520 130 0 0 {name=l194 lab=vss}
C {nfet.sym} 1500 0 0 0 {name=Ntrack_in model=nmos_slvt nfin=2 comment="2 fins: weak inversion, steers fully across the window"}
C {lab_pin.sym} 1520 -30 0 0 {name=l195 lab=trk_a}
C {lab_pin.sym} 1480 0 0 0 {name=l196 lab=vctrl}
C {lab_pin.sym} 1520 30 0 0 {name=l197 lab=pair_s}
C {lab_pin.sym} 1520 0 0 0 {name=l198 lab=vss}
C {nfet.sym} 1650 0 0 0 {name=Ntrack_ref model=nmos_slvt nfin=2 comment="2 fins: matches Ntrack_in, draws from icp"}
C {lab_pin.sym} 1670 -30 0 0 {name=l199 lab=icp}
C {lab_pin.sym} 1630 0 0 0 {name=l200 lab=vref}
C {lab_pin.sym} 1670 30 0 0 {name=l201 lab=pair_s}
C {lab_pin.sym} 1670 0 0 0 {name=l202 lab=vss}
C {pfet.sym} 1500 -260 0 0 {name=Ntrack_pd_lower model=pmos_rvt nfin=1 comment="1 fin: self-cascode so its drain sits at Nref's level"}
C {lab_pin.sym} 1520 -290 0 0 {name=l203 lab=trk_mid}
C {lab_pin.sym} 1480 -260 0 0 {name=l204 lab=trk_a}
C {lab_pin.sym} 1520 -230 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1520 -260 0 0 {name=l206 lab=vdd}
C {pfet.sym} 1500 -130 0 0 {name=Ntrack_pd_upper model=pmos_slvt nfin=1 comment="1 fin: diode for the vctrl side"}
C {lab_pin.sym} 1520 -160 0 0 {name=l207 lab=trk_a}
C {lab_pin.sym} 1480 -130 0 0 {name=l208 lab=trk_a}
C {lab_pin.sym} 1520 -100 0 0 {name=l209 lab=trk_mid}
C {lab_pin.sym} 1520 -130 0 0 {name=l210 lab=vdd}
C {pfet.sym} 1650 -260 0 0 {name=Ntrack_ps_lower model=pmos_rvt nfin=1 comment="1 fin: returns the vctrl-side current into icp"}
C {lab_pin.sym} 1670 -290 0 0 {name=l211 lab=trks_mid}
C {lab_pin.sym} 1630 -260 0 0 {name=l212 lab=trk_a}
C {lab_pin.sym} 1670 -230 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1670 -260 0 0 {name=l214 lab=vdd}
C {pfet.sym} 1650 -130 0 0 {name=Ntrack_ps_upper model=pmos_slvt nfin=1 comment="1 fin: matches Ntrack_pd_upper"}
C {lab_pin.sym} 1670 -160 0 0 {name=l215 lab=icp}
C {lab_pin.sym} 1630 -130 0 0 {name=l216 lab=trk_a}
C {lab_pin.sym} 1670 -100 0 0 {name=l217 lab=trks_mid}
C {lab_pin.sym} 1670 -130 0 0 {name=l218 lab=vdd}
