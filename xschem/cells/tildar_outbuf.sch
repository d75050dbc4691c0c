v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
tildar_outbuf.sch: AC-coupled replica-biased clock output buffer
--------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {ipin.sym} -600 -460 0 0 {name=p1 lab=in}
C {opin.sym} -600 -440 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -420 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -400 0 0 {name=p4 lab=vss}
T {---- coupling ----} -480 -320 0 0 0.3 0.3 {}
C {cap.sym} -380 -100 0 0 {name=C1 value=40f comment="40 fF: with the five gates puts the coupling corner at 180 MHz or lower"}
C {lab_pin.sym} -380 -130 0 0 {name=l101 lab=in}
C {lab_pin.sym} -380 -70 0 0 {name=l102 lab=bias}
T {---- replica bias ----} -480 -720 0 0 0.3 0.3 {}
C {pfet.sym} -440 -620 0 0 {name=Npr model=pmos_lvt nfin=1 comment="1 fin: copy of Np1, so the replica sits at the trip point of the first stage"}
C {lab_pin.sym} -420 -650 0 0 {name=l103 lab=replica}
C {lab_pin.sym} -460 -620 0 0 {name=l104 lab=replica}
C {lab_pin.sym} -420 -590 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -420 -620 0 0 {name=l106 lab=vdd}
C {nfet.sym} -440 -500 0 0 {name=Nnr model=nmos_lvt nfin=1 comment="1 fin: copy of Nn1"}
C {lab_pin.sym} -420 -530 0 0 {name=l107 lab=replica}
C {lab_pin.sym} -460 -500 0 0 {name=l108 lab=replica}
C {lab_pin.sym} -420 -470 0 0 {name=l109 lab=vss}
C {lab_pin.sym} -420 -500 0 0 {name=l110 lab=vss}
C {cap.sym} -320 -560 0 0 {name=C2 value=10f comment="10 fF: holds the replica against the 5 GHz current through the gates"}
C {lab_pin.sym} -320 -590 0 0 {name=l111 lab=replica}
C {lab_pin.sym} -320 -530 0 0 {name=l112 lab=vss}
T {---- MOS resistor, five transmission gates ----} -200 -720 0 0 0.3 0.3 {}
C {nfet.sym} -200 -620 0 0 {name=Nt_n1 model=nmos_lvt nfin=1 comment="1 fin lvt, gate at vdd: about 7.6 kOhm with its pfet at mid-rail, five in series set the resistor"}
C {lab_pin.sym} -180 -650 0 0 {name=l113 lab=replica}
C {lab_pin.sym} -220 -620 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} -180 -590 0 0 {name=l115 lab=step1}
C {lab_pin.sym} -180 -620 0 0 {name=l116 lab=vss}
C {pfet.sym} -200 -500 0 0 {name=Nt_p1 model=pmos_rvt nfin=2 comment="2 fins rvt, gate at vss: matches the nfet as the node swings either way, so the bias does not rectify"}
C {lab_pin.sym} -180 -530 0 0 {name=l117 lab=replica}
C {lab_pin.sym} -220 -500 0 0 {name=l118 lab=vss}
C {lab_pin.sym} -180 -470 0 0 {name=l119 lab=step1}
C {lab_pin.sym} -180 -500 0 0 {name=l120 lab=vdd}
C {nfet.sym} -60 -620 0 0 {name=Nt_n2 model=nmos_lvt nfin=1 comment="1 fin: see Nt_n1"}
C {lab_pin.sym} -40 -650 0 0 {name=l121 lab=step1}
C {lab_pin.sym} -80 -620 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} -40 -590 0 0 {name=l123 lab=step2}
C {lab_pin.sym} -40 -620 0 0 {name=l124 lab=vss}
C {pfet.sym} -60 -500 0 0 {name=Nt_p2 model=pmos_rvt nfin=2 comment="2 fins: see Nt_p1"}
C {lab_pin.sym} -40 -530 0 0 {name=l125 lab=step1}
C {lab_pin.sym} -80 -500 0 0 {name=l126 lab=vss}
C {lab_pin.sym} -40 -470 0 0 {name=l127 lab=step2}
C {lab_pin.sym} -40 -500 0 0 {name=l128 lab=vdd}
C {nfet.sym} 80 -620 0 0 {name=Nt_n3 model=nmos_lvt nfin=1 comment="1 fin: see Nt_n1"}
C {lab_pin.sym} 100 -650 0 0 {name=l129 lab=step2}
C {lab_pin.sym} 60 -620 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 100 -590 0 0 {name=l131 lab=step3}
C {lab_pin.sym} 100 -620 0 0 {name=l132 lab=vss}
C {pfet.sym} 80 -500 0 0 {name=Nt_p3 model=pmos_rvt nfin=2 comment="2 fins: see Nt_p1"}
C {lab_pin.sym} 100 -530 0 0 {name=l133 lab=step2}
C {lab_pin.sym} 60 -500 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 100 -470 0 0 {name=l135 lab=step3}
C {lab_pin.sym} 100 -500 0 0 {name=l136 lab=vdd}
C {nfet.sym} 220 -620 0 0 {name=Nt_n4 model=nmos_lvt nfin=1 comment="1 fin: see Nt_n1"}
C {lab_pin.sym} 240 -650 0 0 {name=l137 lab=step3}
C {lab_pin.sym} 200 -620 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 240 -590 0 0 {name=l139 lab=step4}
C {lab_pin.sym} 240 -620 0 0 {name=l140 lab=vss}
C {pfet.sym} 220 -500 0 0 {name=Nt_p4 model=pmos_rvt nfin=2 comment="2 fins: see Nt_p1"}
C {lab_pin.sym} 240 -530 0 0 {name=l141 lab=step3}
C {lab_pin.sym} 200 -500 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 240 -470 0 0 {name=l143 lab=step4}
C {lab_pin.sym} 240 -500 0 0 {name=l144 lab=vdd}
C {nfet.sym} 360 -620 0 0 {name=Nt_n5 model=nmos_lvt nfin=1 comment="1 fin: see Nt_n1"}
C {lab_pin.sym} 380 -650 0 0 {name=l145 lab=step4}
C {lab_pin.sym} 340 -620 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 380 -590 0 0 {name=l147 lab=bias}
C {lab_pin.sym} 380 -620 0 0 {name=l148 lab=vss}
C {pfet.sym} 360 -500 0 0 {name=Nt_p5 model=pmos_rvt nfin=2 comment="2 fins: see Nt_p1"}
C {lab_pin.sym} 380 -530 0 0 {name=l149 lab=step4}
C {lab_pin.sym} 340 -500 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 380 -470 0 0 {name=l151 lab=bias}
C {lab_pin.sym} 380 -500 0 0 {name=l152 lab=vdd}
T {---- first stage ----} -240 -320 0 0 0.3 0.3 {}
C {pfet.sym} -200 -100 0 0 {name=Np1 model=pmos_lvt nfin=1 comment="1 fin: small gate keeps the input load low"}
C {lab_pin.sym} -180 -130 0 0 {name=l5 lab=first}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=bias}
C {lab_pin.sym} -180 -70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -180 -100 0 0 {name=l8 lab=vdd}
C {nfet.sym} -200 20 0 0 {name=Nn1 model=nmos_lvt nfin=1 comment="1 fin: P to N near the drive stages, so the trip points match"}
C {lab_pin.sym} -180 -10 0 0 {name=l9 lab=first}
C {lab_pin.sym} -220 20 0 0 {name=l10 lab=bias}
C {lab_pin.sym} -180 50 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -180 20 0 0 {name=l12 lab=vss}
T {---- drive stages ----} 20 -320 0 0 0.3 0.3 {}
C {pfet.sym} 60 -100 0 0 {name=Np2 model=pmos_lvt nfin=5 comment="5 fins: fanout of about 7 into the output stage"}
C {lab_pin.sym} 80 -130 0 0 {name=l13 lab=second}
C {lab_pin.sym} 40 -100 0 0 {name=l14 lab=first}
C {lab_pin.sym} 80 -70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=l16 lab=vdd}
C {nfet.sym} 60 20 0 0 {name=Nn2 model=nmos_lvt nfin=5 comment="5 fins: restores the swing of the first stage"}
C {lab_pin.sym} 80 -10 0 0 {name=l17 lab=second}
C {lab_pin.sym} 40 20 0 0 {name=l18 lab=first}
C {lab_pin.sym} 80 50 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 80 20 0 0 {name=l20 lab=vss}
C {pfet.sym} 260 -100 0 0 {name=Np3 model=pmos_lvt nfin=17 comment="17 fins: one over Nn3 splits the duty spread between ss (low) and ff (high)"}
C {lab_pin.sym} 280 -130 0 0 {name=l21 lab=out}
C {lab_pin.sym} 240 -100 0 0 {name=l22 lab=second}
C {lab_pin.sym} 280 -70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l24 lab=vdd}
C {nfet.sym} 260 20 0 0 {name=Nn3 model=nmos_lvt nfin=16 comment="16 fins: rail to rail into 20 fF at 5 GHz and ss"}
C {lab_pin.sym} 280 -10 0 0 {name=l25 lab=out}
C {lab_pin.sym} 240 20 0 0 {name=l26 lab=second}
C {lab_pin.sym} 280 50 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 280 20 0 0 {name=l28 lab=vss}
