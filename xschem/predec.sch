v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 predecoder, active-high outputs} 40 -560 0 0 0.3 0.3 {}
T {input inverters} 200 -450 0 0 0.25 0.25 {}
T {input inverter, drives two NAND2 inputs} 300 -380 0 0 0.15 0.15 {}
T {input inverter} 300 -270 0 0 0.15 0.15 {}
T {input inverter, drives two NAND2 inputs} 720 -380 0 0 0.15 0.15 {}
T {input inverter} 720 -270 0 0 0.15 0.15 {}
T {P0 decode} 1040 -450 0 0 0.25 0.25 {}
T {NAND2 pull-up, one on is enough} 1140 -380 0 0 0.15 0.15 {}
T {NAND2 pull-up} 1140 -270 0 0 0.15 0.15 {}
T {two in series, drives the output inverter} 1140 -160 0 0 0.15 0.15 {}
T {two in series, drives the output inverter} 1140 -50 0 0 0.15 0.15 {}
T {L=0.2 quarters the off current, three of four off in standby} 1140 60 0 0 0.15 0.15 {}
T {drives 4 NAND3 inputs and 10 fF of wire} 1140 170 0 0 0.15 0.15 {}
T {P1 decode} 1460 -450 0 0 0.25 0.25 {}
T {NAND2 pull-up, one on is enough} 1560 -380 0 0 0.15 0.15 {}
T {NAND2 pull-up} 1560 -270 0 0 0.15 0.15 {}
T {two in series, drives the output inverter} 1560 -160 0 0 0.15 0.15 {}
T {two in series, drives the output inverter} 1560 -50 0 0 0.15 0.15 {}
T {L=0.2 quarters the off current, three of four off in standby} 1560 60 0 0 0.15 0.15 {}
T {drives 4 NAND3 inputs and 10 fF of wire} 1560 170 0 0 0.15 0.15 {}
T {P2 decode} 1880 -450 0 0 0.25 0.25 {}
T {NAND2 pull-up, one on is enough} 1980 -380 0 0 0.15 0.15 {}
T {NAND2 pull-up} 1980 -270 0 0 0.15 0.15 {}
T {two in series, drives the output inverter} 1980 -160 0 0 0.15 0.15 {}
T {two in series, drives the output inverter} 1980 -50 0 0 0.15 0.15 {}
T {L=0.2 quarters the off current, three of four off in standby} 1980 60 0 0 0.15 0.15 {}
T {drives 4 NAND3 inputs and 10 fF of wire} 1980 170 0 0 0.15 0.15 {}
T {P3 decode} 2300 -450 0 0 0.25 0.25 {}
T {NAND2 pull-up, one on is enough} 2400 -380 0 0 0.15 0.15 {}
T {NAND2 pull-up} 2400 -270 0 0 0.15 0.15 {}
T {two in series, drives the output inverter} 2400 -160 0 0 0.15 0.15 {}
T {two in series, drives the output inverter} 2400 -50 0 0 0.15 0.15 {}
T {L=0.2 quarters the off current, three of four off in standby} 2400 60 0 0 0.15 0.15 {}
T {drives 4 NAND3 inputs and 10 fF of wire} 2400 170 0 0 0.15 0.15 {}
T {predecode wire to 4 rows} 280 290 0 0 0.15 0.15 {}
T {predecode wire to 4 rows} 700 290 0 0 0.15 0.15 {}
T {predecode wire to 4 rows} 1120 290 0 0 0.15 0.15 {}
T {predecode wire to 4 rows} 1540 290 0 0 0.15 0.15 {}
C {ipin.sym} 60 -500 0 0 {name=p1 lab=A0}
C {ipin.sym} 60 -480 0 0 {name=p2 lab=A1}
C {opin.sym} 60 -460 0 0 {name=p3 lab=P0}
C {opin.sym} 60 -440 0 0 {name=p4 lab=P1}
C {opin.sym} 60 -420 0 0 {name=p5 lab=P2}
C {opin.sym} 60 -400 0 0 {name=p6 lab=P3}
C {iopin.sym} 60 -380 0 0 {name=p7 lab=VDD}
C {iopin.sym} 60 -360 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -370 0 0 {name=MPI0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -400 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -370 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 260 -370 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 -340 0 1 {name=l4 lab=A0_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -260 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -290 0 1 {name=l5 lab=A0_N}
C {lab_pin.sym} 220 -260 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 260 -260 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 -230 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -370 0 0 {name=MPI1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 640 -370 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 680 -370 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 680 -340 0 1 {name=l12 lab=A1_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -260 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -290 0 1 {name=l13 lab=A1_N}
C {lab_pin.sym} 640 -260 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 680 -260 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 680 -230 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -370 0 0 {name=MPN0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -400 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1060 -370 0 0 {name=l18 lab=A1_N}
C {lab_pin.sym} 1100 -370 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1100 -340 0 1 {name=l20 lab=P0_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -260 0 0 {name=MPN0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -290 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1060 -260 0 0 {name=l22 lab=A0_N}
C {lab_pin.sym} 1100 -260 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1100 -230 0 1 {name=l24 lab=P0_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -150 0 0 {name=MNN0A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 1 {name=l25 lab=P0_N}
C {lab_pin.sym} 1060 -150 0 0 {name=l26 lab=A1_N}
C {lab_pin.sym} 1100 -150 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1100 -120 0 1 {name=l28 lab=nand0_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -40 0 0 {name=MNN0B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -70 0 1 {name=l29 lab=nand0_1}
C {lab_pin.sym} 1060 -40 0 0 {name=l30 lab=A0_N}
C {lab_pin.sym} 1100 -40 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1100 -10 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 70 0 0 {name=MPO0 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 40 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1060 70 0 0 {name=l34 lab=P0_N}
C {lab_pin.sym} 1100 70 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1100 100 0 1 {name=l36 lab=P0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 180 0 0 {name=MNO0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 150 0 1 {name=l37 lab=P0}
C {lab_pin.sym} 1060 180 0 0 {name=l38 lab=P0_N}
C {lab_pin.sym} 1100 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1100 210 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -370 0 0 {name=MPN1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -400 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1480 -370 0 0 {name=l42 lab=A1_N}
C {lab_pin.sym} 1520 -370 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1520 -340 0 1 {name=l44 lab=P1_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -260 0 0 {name=MPN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 -260 0 0 {name=l46 lab=A0}
C {lab_pin.sym} 1520 -260 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1520 -230 0 1 {name=l48 lab=P1_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MNN1A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l49 lab=P1_N}
C {lab_pin.sym} 1480 -150 0 0 {name=l50 lab=A1_N}
C {lab_pin.sym} 1520 -150 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 -120 0 1 {name=l52 lab=nand1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -40 0 0 {name=MNN1B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l53 lab=nand1_1}
C {lab_pin.sym} 1480 -40 0 0 {name=l54 lab=A0}
C {lab_pin.sym} 1520 -40 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 -10 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 70 0 0 {name=MPO1 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 40 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1480 70 0 0 {name=l58 lab=P1_N}
C {lab_pin.sym} 1520 70 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1520 100 0 1 {name=l60 lab=P1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=MNO1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 1 {name=l61 lab=P1}
C {lab_pin.sym} 1480 180 0 0 {name=l62 lab=P1_N}
C {lab_pin.sym} 1520 180 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 210 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -370 0 0 {name=MPN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -400 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1900 -370 0 0 {name=l66 lab=A1}
C {lab_pin.sym} 1940 -370 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1940 -340 0 1 {name=l68 lab=P2_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -260 0 0 {name=MPN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -290 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1900 -260 0 0 {name=l70 lab=A0_N}
C {lab_pin.sym} 1940 -260 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1940 -230 0 1 {name=l72 lab=P2_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -150 0 0 {name=MNN2A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -180 0 1 {name=l73 lab=P2_N}
C {lab_pin.sym} 1900 -150 0 0 {name=l74 lab=A1}
C {lab_pin.sym} 1940 -150 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1940 -120 0 1 {name=l76 lab=nand2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -40 0 0 {name=MNN2B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -70 0 1 {name=l77 lab=nand2_1}
C {lab_pin.sym} 1900 -40 0 0 {name=l78 lab=A0_N}
C {lab_pin.sym} 1940 -40 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1940 -10 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 70 0 0 {name=MPO2 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 40 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1900 70 0 0 {name=l82 lab=P2_N}
C {lab_pin.sym} 1940 70 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1940 100 0 1 {name=l84 lab=P2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 180 0 0 {name=MNO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 150 0 1 {name=l85 lab=P2}
C {lab_pin.sym} 1900 180 0 0 {name=l86 lab=P2_N}
C {lab_pin.sym} 1940 180 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1940 210 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -370 0 0 {name=MPN3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -400 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2320 -370 0 0 {name=l90 lab=A1}
C {lab_pin.sym} 2360 -370 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2360 -340 0 1 {name=l92 lab=P3_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -260 0 0 {name=MPN3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -290 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2320 -260 0 0 {name=l94 lab=A0}
C {lab_pin.sym} 2360 -260 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2360 -230 0 1 {name=l96 lab=P3_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -150 0 0 {name=MNN3A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -180 0 1 {name=l97 lab=P3_N}
C {lab_pin.sym} 2320 -150 0 0 {name=l98 lab=A1}
C {lab_pin.sym} 2360 -150 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2360 -120 0 1 {name=l100 lab=nand3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -40 0 0 {name=MNN3B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -70 0 1 {name=l101 lab=nand3_1}
C {lab_pin.sym} 2320 -40 0 0 {name=l102 lab=A0}
C {lab_pin.sym} 2360 -40 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2360 -10 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 70 0 0 {name=MPO3 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 40 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2320 70 0 0 {name=l106 lab=P3_N}
C {lab_pin.sym} 2360 70 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2360 100 0 1 {name=l108 lab=P3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 180 0 0 {name=MNO3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 150 0 1 {name=l109 lab=P3}
C {lab_pin.sym} 2320 180 0 0 {name=l110 lab=P3_N}
C {lab_pin.sym} 2360 180 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2360 210 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 300 0 0 {name=CP0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l113 lab=P0}
C {lab_pin.sym} 240 330 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 300 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l115 lab=P1}
C {lab_pin.sym} 660 330 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 300 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 270 0 1 {name=l117 lab=P2}
C {lab_pin.sym} 1080 330 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l119 lab=P3}
C {lab_pin.sym} 1500 330 0 1 {name=l120 lab=VSS}
