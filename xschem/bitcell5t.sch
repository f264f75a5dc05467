v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5T cell: node A on the bitline side, B opposite} 40 -600 0 0 0.3 0.3 {}
T {P11: 0.15/0.5, off current at ff_hot
falls with L (R4 sweep),
weak against a 0 write} 495 -450 0 1 0.2 0.2 {}
T {N11: 0.30/0.13,
cell ratio 1.36 against N13} 490 -160 0 1 0.2 0.2 {}
T {P12: 0.15/0.5, weak so the
trip falls with VL2 at RGND} 990 -440 0 0 0.2 0.2 {}
T {N12: 0.30/0.13, matches N11} 1000 -150 0 0 0.2 0.2 {}
T {N13: 0.22/0.13, access,
write-1 margin against read SNM} 100 -280 0 0 0.2 0.2 {}
N 600 -500 880 -500 {lab=VDD}
N 600 -500 600 -450 {lab=VDD}
N 880 -500 880 -450 {lab=VDD}
N 590 -420 600 -420 {lab=VDD}
N 590 -450 590 -420 {lab=VDD}
N 590 -450 600 -450 {lab=VDD}
N 880 -420 890 -420 {lab=VDD}
N 890 -450 890 -420 {lab=VDD}
N 880 -450 890 -450 {lab=VDD}
N 40 -420 180 -420 {lab=BL}
N 180 -420 180 -390 {lab=BL}
N 40 -360 140 -360 {lab=WL}
N 180 -360 260 -360 {lab=VSS}
N 180 -330 180 -300 {lab=A}
N 180 -300 600 -300 {lab=A}
N 600 -300 840 -300 {lab=A}
N 600 -300 600 -170 {lab=A}
N 840 -300 840 -140 {lab=A}
N 880 -260 880 -170 {lab=B}
N 640 -260 640 -140 {lab=B}
N 640 -260 880 -260 {lab=B}
N 540 -140 600 -140 {lab=VSS}
N 880 -140 940 -140 {lab=VSS}
N 600 -110 600 -60 {lab=VL1}
N 880 -110 880 -60 {lab=VL2}
N 40 -500 600 -500 {lab=VDD}
N 600 -390 600 -300 {lab=A}
N 840 -420 840 -300 {lab=A}
N 640 -420 640 -260 {lab=B}
N 880 -390 880 -260 {lab=B}
C {iopin.sym} 40 -420 0 1 {name=p1 lab=BL}
C {ipin.sym} 40 -360 0 0 {name=p2 lab=WL}
C {iopin.sym} 600 -60 0 1 {name=p3 lab=VL1}
C {iopin.sym} 880 -60 0 0 {name=p4 lab=VL2}
C {iopin.sym} 40 -500 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 -60 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -420 0 1 {name=MP11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -140 0 1 {name=MN11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -140 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -420 0 0 {name=MP12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -140 0 0 {name=MN12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -140 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -360 0 0 {name=MN13 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -360 0 1 {name=l3 lab=VSS}
C {lab_wire.sym} 560 -300 0 0 {name=l4 lab=A}
C {lab_wire.sym} 740 -260 0 0 {name=l5 lab=B}
