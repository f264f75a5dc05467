v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column I/O: precharge and pull-up share one PMOS stack, stacked pull-down} 100 -80 0 0 0.3 0.3 {}
T {P3: 0.15/0.7, D inverter,
long for standby} 360 40 0 0 0.2 0.2 {}
T {N1 to N4: 0.15/0.13, D inverter,
stacked for standby} 370 330 0 0 0.2 0.2 {}
T {N5, P4: 0.15/0.13, minimum,
passes WE to PD for D low} 640 160 0 0 0.2 0.2 {}
T {N6: 0.15/0.13, minimum,
holds PD low for D high} 900 500 0 1 0.2 0.2 {}
T {P1: 0.25/0.13, precharge and pull-up,
restore in 3 ns at ss_cold} 1320 40 0 0 0.2 0.2 {}
T {P2: 0.25/0.13, as P1, one stack
serves precharge and pull-up} 1320 160 0 0 0.2 0.2 {}
T {N7: 0.55/0.13, pull-down,
BL below 0.1 V in 1 ns at ss_cold} 1320 290 0 0 0.2 0.2 {}
T {N8, N9: 0.55/0.13, three in series
for standby leakage} 1320 420 0 0 0.2 0.2 {}
T {PRE_N must stay low through a write, because P1 also carries the pull-up for D high.} 100 640 0 0 0.2 0.2 {}
N 260 0 1200 0 {lab=VDD}
N 980 600 1200 600 {lab=VSS}
N 260 0 260 30 {lab=VDD}
N 260 60 270 60 {lab=VDD}
N 270 30 270 60 {lab=VDD}
N 260 30 270 30 {lab=VDD}
N 100 130 220 130 {lab=D}
N 220 130 220 500 {lab=D}
N 260 130 260 170 {lab=D_N}
N 260 230 260 270 {lab=N1}
N 260 330 260 370 {lab=N2}
N 260 430 260 470 {lab=N3}
N 260 530 260 600 {lab=VSS}
N 260 200 270 200 {lab=VSS}
N 260 300 270 300 {lab=VSS}
N 260 400 270 400 {lab=VSS}
N 260 500 270 500 {lab=VSS}
N 270 500 270 530 {lab=VSS}
N 260 530 270 530 {lab=VSS}
N 260 130 500 130 {lab=D_N}
N 500 130 500 300 {lab=D_N}
N 500 300 600 300 {lab=D_N}
N 580 230 640 230 {lab=WE}
N 640 230 860 230 {lab=WE}
N 640 230 640 270 {lab=WE}
N 860 230 860 270 {lab=WE}
N 640 330 640 370 {lab=PD}
N 860 330 860 370 {lab=PD}
N 980 370 1160 370 {lab=PD}
N 980 370 980 430 {lab=PD}
N 640 300 700 300 {lab=VSS}
N 860 300 920 300 {lab=VDD}
N 800 300 820 300 {lab=D}
N 920 460 940 460 {lab=D}
N 980 490 980 600 {lab=VSS}
N 980 460 990 460 {lab=VSS}
N 990 460 990 490 {lab=VSS}
N 980 490 990 490 {lab=VSS}
N 1200 0 1200 30 {lab=VDD}
N 1080 60 1160 60 {lab=PRE_N}
N 1200 90 1200 150 {lab=PM}
N 1200 240 1200 270 {lab=BL}
N 1200 240 1580 240 {lab=BL}
N 1200 330 1200 370 {lab=N4}
N 1200 430 1200 470 {lab=N5}
N 1200 530 1200 600 {lab=VSS}
N 1160 370 1160 500 {lab=PD}
N 1200 60 1210 60 {lab=VDD}
N 1200 180 1210 180 {lab=VDD}
N 1210 60 1210 180 {lab=VDD}
N 1200 30 1210 30 {lab=VDD}
N 1200 300 1210 300 {lab=VSS}
N 1200 400 1210 400 {lab=VSS}
N 1200 500 1210 500 {lab=VSS}
N 1210 500 1210 530 {lab=VSS}
N 1200 530 1210 530 {lab=VSS}
N 100 0 260 0 {lab=VDD}
N 220 60 220 130 {lab=D}
N 100 600 260 600 {lab=VSS}
N 270 200 270 300 {lab=VSS}
N 270 300 270 400 {lab=VSS}
N 270 400 270 500 {lab=VSS}
N 260 90 260 130 {lab=D_N}
N 640 370 860 370 {lab=PD}
N 1160 180 1160 370 {lab=PD}
N 860 370 980 370 {lab=PD}
N 260 600 980 600 {lab=VSS}
N 1200 210 1200 240 {lab=BL}
N 1210 30 1210 60 {lab=VDD}
N 1210 300 1210 400 {lab=VSS}
N 1210 400 1210 500 {lab=VSS}
C {iopin.sym} 1580 240 0 0 {name=p1 lab=BL}
C {ipin.sym} 1080 60 0 0 {name=p2 lab=PRE_N}
C {ipin.sym} 580 230 0 0 {name=p3 lab=WE}
C {ipin.sym} 100 130 0 0 {name=p4 lab=D}
C {iopin.sym} 100 0 0 1 {name=p5 lab=VDD}
C {iopin.sym} 100 600 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 60 0 0 {name=MP1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 180 0 0 {name=MP2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 60 0 0 {name=MP3 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 500 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 2 1 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 300 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 300 0 0 {name=l2 lab=D}
C {lab_pin.sym} 920 300 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 460 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 460 0 0 {name=l4 lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 300 0 0 {name=MN7 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 400 0 0 {name=MN8 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 500 0 0 {name=MN9 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 460 130 0 0 {name=l5 lab=D_N}
C {lab_wire.sym} 260 250 0 0 {name=l6 lab=N1}
C {lab_wire.sym} 260 350 0 0 {name=l7 lab=N2}
C {lab_wire.sym} 260 450 0 0 {name=l8 lab=N3}
C {lab_wire.sym} 1100 370 0 0 {name=l9 lab=PD}
C {lab_wire.sym} 1200 120 0 0 {name=l10 lab=PM}
C {lab_wire.sym} 1200 350 0 0 {name=l11 lab=N4}
C {lab_wire.sym} 1200 450 0 0 {name=l12 lab=N5}
