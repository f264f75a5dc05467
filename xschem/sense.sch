v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense: skewed inverter and SAE latch} 40 -560 0 0 0.3 0.3 {}
T {P1: 0.2/0.4, skewed inverter, long for standby leakage} 300 -440 0 0 0.2 0.2 {}
T {N1: 0.15/0.13, skewed inverter, minimum and weak} 740 -440 0 0 0.2 0.2 {}
T {N2: 0.15/0.13, source diode lifts the trip to about 0.7 VDD} 1180 -440 0 0 0.2 0.2 {}
T {N3: 0.15/0.13, grounds S while SAE is low, the diode is too slow at cold} 1620 -440 0 0 0.2 0.2 {}
T {P2: 0.15/0.13, SAE inverter} 300 -280 0 0 0.2 0.2 {}
T {N4: 0.15/0.13, SAE inverter, four in series for standby} 740 -280 0 0 0.2 0.2 {}
T {N5: 0.15/0.13, SAE inverter, four in series for standby} 1180 -280 0 0 0.2 0.2 {}
T {N6: 0.15/0.13, SAE inverter, four in series for standby} 1620 -280 0 0 0.2 0.2 {}
T {N7: 0.15/0.13, SAE inverter, four in series for standby} 300 -120 0 0 0.2 0.2 {}
T {P3: 0.15/0.5, latch input, long for standby, Q rise not critical} 740 -120 0 0 0.2 0.2 {}
T {P4: 0.15/0.13, latch input, small load on X} 1180 -120 0 0 0.2 0.2 {}
T {N8: 0.6/0.13, latch input, Q fall of a read 0} 1620 -120 0 0 0.2 0.2 {}
T {N9: 0.6/0.13, latch input, three in series for standby} 300 40 0 0 0.2 0.2 {}
T {N10: 0.6/0.13, latch input, three in series for standby} 740 40 0 0 0.2 0.2 {}
T {P5: 0.15/1, keeper inverter, long for standby} 1180 40 0 0 0.2 0.2 {}
T {N11: 0.15/0.13, keeper inverter, three in series for standby} 1620 40 0 0 0.2 0.2 {}
T {N12: 0.15/0.13, keeper inverter, three in series for standby} 300 200 0 0 0.2 0.2 {}
T {N13: 0.15/0.13, keeper inverter, three in series for standby} 740 200 0 0 0.2 0.2 {}
T {P6: 0.15/0.5, keeper, on while SAE is low} 1180 200 0 0 0.2 0.2 {}
T {P7: 0.15/0.5, keeper, two in series for standby} 1620 200 0 0 0.2 0.2 {}
T {P8: 0.15/0.5, keeper, two in series for standby} 300 360 0 0 0.2 0.2 {}
T {N14: 0.15/0.13, keeper, three in series for standby} 740 360 0 0 0.2 0.2 {}
T {N15: 0.15/0.13, keeper, three in series for standby} 1180 360 0 0 0.2 0.2 {}
T {N16: 0.15/0.13, keeper, three in series for standby} 1620 360 0 0 0.2 0.2 {}
T {N17: 0.15/0.13, keeper, on while SAE is low} 300 520 0 0 0.2 0.2 {}
C {iopin.sym} 60 -500 0 0 {name=p1 lab=BL}
C {ipin.sym} 60 -480 0 0 {name=p2 lab=SAE}
C {opin.sym} 60 -460 0 0 {name=p3 lab=Q}
C {iopin.sym} 60 -440 0 0 {name=p4 lab=VDD}
C {iopin.sym} 60 -420 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -420 0 0 {name=MP1 l=0.4u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -450 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -420 0 0 {name=l2 lab=BL}
C {lab_pin.sym} 260 -420 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 -390 0 1 {name=l4 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -420 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -450 0 1 {name=l5 lab=X}
C {lab_pin.sym} 660 -420 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 700 -420 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 700 -390 0 1 {name=l8 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -420 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -450 0 1 {name=l9 lab=S}
C {lab_pin.sym} 1100 -420 0 0 {name=l10 lab=S}
C {lab_pin.sym} 1140 -420 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1140 -390 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -420 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -450 0 1 {name=l13 lab=S}
C {lab_pin.sym} 1540 -420 0 0 {name=l14 lab=SAE_N}
C {lab_pin.sym} 1580 -420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 -390 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -260 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 -260 0 0 {name=l18 lab=SAE}
C {lab_pin.sym} 260 -260 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 260 -230 0 1 {name=l20 lab=SAE_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -260 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -290 0 1 {name=l21 lab=SAE_N}
C {lab_pin.sym} 660 -260 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} 700 -260 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 700 -230 0 1 {name=l24 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -260 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -290 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 1100 -260 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 1140 -260 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1140 -230 0 1 {name=l28 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -260 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -290 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 1540 -260 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 1580 -260 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 -230 0 1 {name=l32 lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=l33 lab=N3}
C {lab_pin.sym} 220 -100 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 260 -100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 260 -70 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -100 0 0 {name=MP3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 660 -100 0 0 {name=l38 lab=SAE_N}
C {lab_pin.sym} 700 -100 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 700 -70 0 1 {name=l40 lab=P1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -100 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -130 0 1 {name=l41 lab=P1}
C {lab_pin.sym} 1100 -100 0 0 {name=l42 lab=X}
C {lab_pin.sym} 1140 -100 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1140 -70 0 1 {name=l44 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -100 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 1540 -100 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1580 -100 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 -70 0 1 {name=l48 lab=N4}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l49 lab=N4}
C {lab_pin.sym} 220 60 0 0 {name=l50 lab=SAE}
C {lab_pin.sym} 260 60 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 260 90 0 1 {name=l52 lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 60 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 1 {name=l53 lab=N5}
C {lab_pin.sym} 660 60 0 0 {name=l54 lab=SAE}
C {lab_pin.sym} 700 60 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 700 90 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 60 0 0 {name=MP5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1100 60 0 0 {name=l58 lab=Q}
C {lab_pin.sym} 1140 60 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1140 90 0 1 {name=l60 lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l61 lab=Z}
C {lab_pin.sym} 1540 60 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 1580 60 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 90 0 1 {name=l64 lab=N6}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 220 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 190 0 1 {name=l65 lab=N6}
C {lab_pin.sym} 220 220 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 260 220 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 260 250 0 1 {name=l68 lab=N7}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 220 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 190 0 1 {name=l69 lab=N7}
C {lab_pin.sym} 660 220 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 700 220 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 700 250 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 0 {name=MP6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 190 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1100 220 0 0 {name=l74 lab=SAE}
C {lab_pin.sym} 1140 220 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1140 250 0 1 {name=l76 lab=P2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=MP7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l77 lab=P2}
C {lab_pin.sym} 1540 220 0 0 {name=l78 lab=Z}
C {lab_pin.sym} 1580 220 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1580 250 0 1 {name=l80 lab=P3}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 380 0 0 {name=MP8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 350 0 1 {name=l81 lab=P3}
C {lab_pin.sym} 220 380 0 0 {name=l82 lab=Z}
C {lab_pin.sym} 260 380 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 260 410 0 1 {name=l84 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 380 0 0 {name=MN14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 350 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 660 380 0 0 {name=l86 lab=Z}
C {lab_pin.sym} 700 380 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 700 410 0 1 {name=l88 lab=N8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 380 0 0 {name=MN15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 350 0 1 {name=l89 lab=N8}
C {lab_pin.sym} 1100 380 0 0 {name=l90 lab=Z}
C {lab_pin.sym} 1140 380 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1140 410 0 1 {name=l92 lab=N9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 380 0 0 {name=MN16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l93 lab=N9}
C {lab_pin.sym} 1540 380 0 0 {name=l94 lab=Z}
C {lab_pin.sym} 1580 380 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1580 410 0 1 {name=l96 lab=N10}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 540 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 510 0 1 {name=l97 lab=N10}
C {lab_pin.sym} 220 540 0 0 {name=l98 lab=SAE_N}
C {lab_pin.sym} 260 540 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 260 570 0 1 {name=l100 lab=VSS}
