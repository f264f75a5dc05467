v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column I/O: precharge and pull-up share one PMOS stack, stacked pull-down} 40 -560 0 0 0.3 0.3 {}
T {P1: 0.25/0.13, precharge and pull-up, restore in 3 ns at ss_cold} 300 -440 0 0 0.2 0.2 {}
T {P2: 0.25/0.13, as P1, one stack serves precharge and pull-up} 740 -440 0 0 0.2 0.2 {}
T {P3: 0.15/0.7, D inverter, long for standby} 1180 -440 0 0 0.2 0.2 {}
T {N1: 0.15/0.13, D inverter, stacked for standby} 1620 -440 0 0 0.2 0.2 {}
T {N2: 0.15/0.13, D inverter, stacked for standby} 300 -280 0 0 0.2 0.2 {}
T {N3: 0.15/0.13, D inverter, stacked for standby} 740 -280 0 0 0.2 0.2 {}
T {N4: 0.15/0.13, D inverter, stacked for standby} 1180 -280 0 0 0.2 0.2 {}
T {N5: 0.15/0.13, minimum, passes WE to PD for D low} 1620 -280 0 0 0.2 0.2 {}
T {P4: 0.15/0.13, minimum, passes WE to PD for D low} 300 -120 0 0 0.2 0.2 {}
T {N6: 0.15/0.13, minimum, holds PD low for D high} 740 -120 0 0 0.2 0.2 {}
T {N7: 0.55/0.13, pull-down, BL below 0.1 V in 1 ns at ss_cold} 1180 -120 0 0 0.2 0.2 {}
T {N8: 0.55/0.13, three in series for standby leakage} 1620 -120 0 0 0.2 0.2 {}
T {N9: 0.55/0.13, three in series for standby leakage} 300 40 0 0 0.2 0.2 {}
T {PRE_N must stay low through a write, because P1 also carries the pull-up for D high.} 40 420 0 0 0.2 0.2 {}
C {iopin.sym} 60 -500 0 0 {name=p1 lab=BL}
C {ipin.sym} 60 -480 0 0 {name=p2 lab=PRE_N}
C {ipin.sym} 60 -460 0 0 {name=p3 lab=WE}
C {ipin.sym} 60 -440 0 0 {name=p4 lab=D}
C {iopin.sym} 60 -420 0 0 {name=p5 lab=VDD}
C {iopin.sym} 60 -400 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -420 0 0 {name=MP1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -450 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -420 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 260 -420 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 -390 0 1 {name=l4 lab=PM}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -420 0 0 {name=MP2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -450 0 1 {name=l5 lab=PM}
C {lab_pin.sym} 660 -420 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 700 -420 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 700 -390 0 1 {name=l8 lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -420 0 0 {name=MP3 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -450 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1100 -420 0 0 {name=l10 lab=D}
C {lab_pin.sym} 1140 -420 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1140 -390 0 1 {name=l12 lab=D_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -420 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -450 0 1 {name=l13 lab=D_N}
C {lab_pin.sym} 1540 -420 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1580 -420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 -390 0 1 {name=l16 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -260 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -290 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 220 -260 0 0 {name=l18 lab=D}
C {lab_pin.sym} 260 -260 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 260 -230 0 1 {name=l20 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -260 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -290 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 660 -260 0 0 {name=l22 lab=D}
C {lab_pin.sym} 700 -260 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 700 -230 0 1 {name=l24 lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -260 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -290 0 1 {name=l25 lab=N3}
C {lab_pin.sym} 1100 -260 0 0 {name=l26 lab=D}
C {lab_pin.sym} 1140 -260 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1140 -230 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -260 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -290 0 1 {name=l29 lab=PD}
C {lab_pin.sym} 1540 -260 0 0 {name=l30 lab=D_N}
C {lab_pin.sym} 1580 -260 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 -230 0 1 {name=l32 lab=WE}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=l33 lab=WE}
C {lab_pin.sym} 220 -100 0 0 {name=l34 lab=D}
C {lab_pin.sym} 260 -100 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 260 -70 0 1 {name=l36 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -100 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l37 lab=PD}
C {lab_pin.sym} 660 -100 0 0 {name=l38 lab=D}
C {lab_pin.sym} 700 -100 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 700 -70 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -100 0 0 {name=MN7 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -130 0 1 {name=l41 lab=BL}
C {lab_pin.sym} 1100 -100 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 1140 -100 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1140 -70 0 1 {name=l44 lab=N4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -100 0 0 {name=MN8 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=l45 lab=N4}
C {lab_pin.sym} 1540 -100 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 1580 -100 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 -70 0 1 {name=l48 lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MN9 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l49 lab=N5}
C {lab_pin.sym} 220 60 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 260 60 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 260 90 0 1 {name=l52 lab=VSS}
