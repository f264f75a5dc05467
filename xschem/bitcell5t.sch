v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5T cell: node A on the bitline side, B opposite} 40 -560 0 0 0.3 0.3 {}
T {P11: 0.15/0.5, off current at ff_hot falls with L (R4 sweep), weak against a 0 write} 300 -440 0 0 0.2 0.2 {}
T {N11: 0.30/0.13, cell ratio 1.36 against N13} 300 -300 0 0 0.2 0.2 {}
T {P12: 0.15/0.5, weak so the trip falls with VL2 at RGND} 740 -440 0 0 0.2 0.2 {}
T {N12: 0.30/0.13, matches N11} 740 -300 0 0 0.2 0.2 {}
T {N13: 0.22/0.13, access, write-1 margin against read SNM} 300 -160 0 0 0.2 0.2 {}
C {iopin.sym} 60 -500 0 0 {name=p1 lab=BL}
C {ipin.sym} 60 -480 0 0 {name=p2 lab=WL}
C {iopin.sym} 60 -460 0 0 {name=p3 lab=VL1}
C {iopin.sym} 60 -440 0 0 {name=p4 lab=VL2}
C {iopin.sym} 60 -420 0 0 {name=p5 lab=VDD}
C {iopin.sym} 60 -400 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -420 0 0 {name=MP11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -450 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -420 0 0 {name=l2 lab=B}
C {lab_pin.sym} 260 -420 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 -390 0 1 {name=l4 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -290 0 0 {name=MN11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -320 0 1 {name=l5 lab=A}
C {lab_pin.sym} 220 -290 0 0 {name=l6 lab=B}
C {lab_pin.sym} 260 -290 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 -260 0 1 {name=l8 lab=VL1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -420 0 0 {name=MP12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -450 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 660 -420 0 0 {name=l10 lab=A}
C {lab_pin.sym} 700 -420 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 700 -390 0 1 {name=l12 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -290 0 0 {name=MN12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -320 0 1 {name=l13 lab=B}
C {lab_pin.sym} 660 -290 0 0 {name=l14 lab=A}
C {lab_pin.sym} 700 -290 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 700 -260 0 1 {name=l16 lab=VL2}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -150 0 0 {name=MN13 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -180 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 220 -150 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 260 -150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 260 -120 0 1 {name=l20 lab=A}
