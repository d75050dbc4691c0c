v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -600 -550 300 -550 {}
T {tildar_bias.sch: constant-gm bias, start-up and presets} -600 -540 0 0 0.4 0.4 {}
L 4 -600 -510 300 -510 {}
C {ipin.sym} -600 -460 0 0 {name=p1 lab=bias_en}
C {opin.sym} -600 -440 0 0 {name=p2 lab=icp}
C {opin.sym} -600 -420 0 0 {name=p3 lab=ilpf}
C {opin.sym} -600 -400 0 0 {name=p4 lab=vpre_lo}
C {opin.sym} -600 -380 0 0 {name=p5 lab=vpre_mid}
C {opin.sym} -600 -360 0 0 {name=p6 lab=vpre_hi}
C {iopin.sym} -600 -340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vss}
T {enable buffer} -400 -460 0 0 0.3 0.3 {}
C {pfet.sym} -400 -360 0 0 {name=Np1 model=pmos_rvt nfin=1 comment="1 fin: static enable, light input load"}
C {lab_pin.sym} -380 -390 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} -420 -360 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} -380 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -360 0 0 {name=l4 lab=vdd}
C {nfet.sym} -400 -240 0 0 {name=Nn1 model=nmos_rvt nfin=1 comment="1 fin: static enable"}
C {lab_pin.sym} -380 -270 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} -420 -240 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} -380 -210 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -240 0 0 {name=l8 lab=vss}
C {pfet.sym} -250 -360 0 0 {name=Np2 model=pmos_rvt nfin=1 comment="1 fin: drives only switch gates"}
C {lab_pin.sym} -230 -390 0 0 {name=l9 lab=en}
C {lab_pin.sym} -270 -360 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} -230 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -230 -360 0 0 {name=l12 lab=vdd}
C {nfet.sym} -250 -240 0 0 {name=Nn2 model=nmos_rvt nfin=1 comment="1 fin: drives only switch gates"}
C {lab_pin.sym} -230 -270 0 0 {name=l13 lab=en}
C {lab_pin.sym} -270 -240 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} -230 -210 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -230 -240 0 0 {name=l16 lab=vss}
T {constant-gm core} 0 -460 0 0 0.3 0.3 {}
C {pfet.sym} 0 -360 0 0 {name=Np3 model=pmos_slvt nfin=2 comment="2 fins: 5 uA diode, slvt for headroom at 0.665 V"}
C {lab_pin.sym} 20 -390 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} -20 -360 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 20 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -360 0 0 {name=l20 lab=vdd}
C {pfet.sym} 150 -360 0 0 {name=Np4 model=pmos_slvt nfin=2 comment="2 fins: 1:1 with Np3"}
C {lab_pin.sym} 170 -390 0 0 {name=l21 lab=nleg}
C {lab_pin.sym} 130 -360 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 170 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 170 -360 0 0 {name=l24 lab=vdd}
C {res.sym} 750 -360 0 0 {name=R7 value=30k comment="drops 0.15 V so Np4 sees the Vsd of Np3"}
C {lab_pin.sym} 750 -390 0 0 {name=l25 lab=nleg}
C {lab_pin.sym} 750 -330 0 0 {name=l26 lab=nbias}
C {nfet.sym} 0 -240 0 0 {name=Nn3 model=nmos_slvt nfin=8 comment="8 fins: K = 4 against Nn4"}
C {lab_pin.sym} 20 -270 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} -20 -240 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 20 -210 0 0 {name=l29 lab=src}
C {lab_pin.sym} 20 -240 0 0 {name=l30 lab=vss}
C {nfet.sym} 150 -240 0 0 {name=Nn4 model=nmos_slvt nfin=2 comment="2 fins: 5 uA diode, unit of the K ratio"}
C {lab_pin.sym} 170 -270 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 130 -240 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 170 -210 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 170 -240 0 0 {name=l34 lab=vss}
C {res.sym} 20 -120 0 0 {name=R1 value=12.5k comment="sets the core current, 5 uA at tt"}
C {lab_pin.sym} 20 -150 0 0 {name=l35 lab=src}
C {lab_pin.sym} 20 -90 0 0 {name=l36 lab=vss}
T {start-up and disable} 300 -460 0 0 0.3 0.3 {}
C {pfet.sym} 300 -360 0 0 {name=Np5 model=pmos_lvt nfin=2 comment="2 fins: holds pbias at vdd when disabled"}
C {lab_pin.sym} 320 -390 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 280 -360 0 0 {name=l38 lab=en}
C {lab_pin.sym} 320 -330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 -360 0 0 {name=l40 lab=vdd}
C {nfet.sym} 300 -240 0 0 {name=Nn5 model=nmos_lvt nfin=2 comment="2 fins: holds nbias at vss when disabled"}
C {lab_pin.sym} 320 -270 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 280 -240 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 320 -210 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 -240 0 0 {name=l44 lab=vss}
C {res.sym} 450 -390 0 0 {name=R2 value=400k comment="weak pull-up, 1.7 uA lost when running"}
C {lab_pin.sym} 450 -420 0 0 {name=l45 lab=en}
C {lab_pin.sym} 450 -360 0 0 {name=l46 lab=start}
C {nfet.sym} 450 -240 0 0 {name=Nn6 model=nmos_slvt nfin=2 comment="2 fins: core copy pulls start low once running"}
C {lab_pin.sym} 470 -270 0 0 {name=l47 lab=start}
C {lab_pin.sym} 430 -240 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 470 -210 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 470 -240 0 0 {name=l50 lab=vss}
C {nfet.sym} 600 -240 0 0 {name=Nn7 model=nmos_rvt nfin=1 comment="1 fin: kick current, self-limited by the Nn4 diode"}
C {lab_pin.sym} 620 -270 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 580 -240 0 0 {name=l52 lab=start}
C {lab_pin.sym} 620 -210 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 620 -240 0 0 {name=l54 lab=vss}
T {output mirrors} 0 -40 0 0 0.3 0.3 {}
C {pfet.sym} 0 60 0 0 {name=Np6 model=pmos_slvt nfin=5 comment="5 fins: 12.5 uA to the pump diode"}
C {lab_pin.sym} 20 30 0 0 {name=l55 lab=icp}
C {lab_pin.sym} -20 60 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 20 90 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 60 0 0 {name=l58 lab=vdd}
C {pfet.sym} 150 60 0 0 {name=Np7 model=pmos_slvt nfin=4 comment="4 fins: 10 uA to the filter diode"}
C {lab_pin.sym} 170 30 0 0 {name=l59 lab=ilpf}
C {lab_pin.sym} 130 60 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 170 90 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 170 60 0 0 {name=l62 lab=vdd}
T {preset string} 300 -40 0 0 0.3 0.3 {}
C {pfet.sym} 300 60 0 0 {name=Np8 model=pmos_lvt nfin=12 comment="12 fins: Ron small against R3, taken out of R3"}
C {lab_pin.sym} 320 30 0 0 {name=l63 lab=divtop}
C {lab_pin.sym} 280 60 0 0 {name=l64 lab=en_b}
C {lab_pin.sym} 320 90 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 320 60 0 0 {name=l66 lab=vdd}
C {res.sym} 320 180 0 0 {name=R3 value=29.4k comment="30k less the Np8 on-resistance"}
C {lab_pin.sym} 320 150 0 0 {name=l67 lab=divtop}
C {lab_pin.sym} 320 210 0 0 {name=l68 lab=vpre_mid}
C {res.sym} 320 300 0 0 {name=R4 value=23.6k comment="divider bottom, puts the tap at 0.44 vdd"}
C {lab_pin.sym} 320 270 0 0 {name=l69 lab=vpre_mid}
C {lab_pin.sym} 320 330 0 0 {name=l70 lab=vss}
C {pfet.sym} 500 60 0 0 {name=Np9 model=pmos_slvt nfin=2 comment="2 fins: 5 uA step source, same as Np3"}
C {lab_pin.sym} 520 30 0 0 {name=l71 lab=vpre_hi}
C {lab_pin.sym} 480 60 0 0 {name=l72 lab=pbias}
C {lab_pin.sym} 520 90 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 520 60 0 0 {name=l74 lab=vdd}
C {res.sym} 520 180 0 0 {name=R5 value=12k comment="half step: 5 uA gives 60 mV"}
C {lab_pin.sym} 520 150 0 0 {name=l75 lab=vpre_hi}
C {lab_pin.sym} 520 210 0 0 {name=l76 lab=vpre_mid}
C {res.sym} 520 300 0 0 {name=R6 value=12k comment="half step, matched to R5"}
C {lab_pin.sym} 520 270 0 0 {name=l77 lab=vpre_mid}
C {lab_pin.sym} 520 330 0 0 {name=l78 lab=vpre_lo}
C {nfet.sym} 500 420 0 0 {name=Nn8 model=nmos_slvt nfin=2 comment="2 fins: 5 uA step sink, same as Nn4"}
C {lab_pin.sym} 520 390 0 0 {name=l79 lab=vpre_lo}
C {lab_pin.sym} 480 420 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 520 450 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 520 420 0 0 {name=l82 lab=vss}
