v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
tildar_outbuf.sch: AC-coupled self-biased clock output buffer
--------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {ipin.sym} -600 -460 0 0 {name=p1 lab=in}
C {opin.sym} -600 -440 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -420 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -400 0 0 {name=p4 lab=vss}
T {---- coupling and self-biased inverter ----} -480 -320 0 0 0.3 0.3 {}
C {cap.sym} -380 -100 0 0 {name=C1 value=2f comment="2 fF: passes about 90% of the ring swing to the gate"}
C {lab_pin.sym} -380 -130 0 0 {name=l1 lab=in}
C {lab_pin.sym} -380 -70 0 0 {name=l2 lab=bias}
C {res.sym} -140 -260 0 0 {name=R1 value=10Meg comment="10 MOhm: coupling corner 80 to 200 MHz after the Miller gain"}
C {lab_pin.sym} -140 -290 0 0 {name=l3 lab=first}
C {lab_pin.sym} -140 -230 0 0 {name=l4 lab=bias}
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
C {pfet.sym} 260 -100 0 0 {name=Np3 model=pmos_lvt nfin=18 comment="18 fins: rail to rail into 20 fF at ss, two over Nn3 centre the duty"}
C {lab_pin.sym} 280 -130 0 0 {name=l21 lab=out}
C {lab_pin.sym} 240 -100 0 0 {name=l22 lab=second}
C {lab_pin.sym} 280 -70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l24 lab=vdd}
C {nfet.sym} 260 20 0 0 {name=Nn3 model=nmos_lvt nfin=16 comment="16 fins: rail to rail into 20 fF at 5 GHz and ss"}
C {lab_pin.sym} 280 -10 0 0 {name=l25 lab=out}
C {lab_pin.sym} 240 20 0 0 {name=l26 lab=second}
C {lab_pin.sym} 280 50 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 280 20 0 0 {name=l28 lab=vss}
