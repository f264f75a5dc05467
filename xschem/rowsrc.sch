v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row source driver: VL1 and VL2 of one row} 40 -800 0 0 0.3 0.3 {}
C {ipin.sym} 60 -720 0 0 {name=p1 lab=SEL_N}
C {ipin.sym} 60 -700 0 0 {name=p2 lab=RPH}
C {ipin.sym} 60 -680 0 0 {name=p3 lab=WPH}
C {ipin.sym} 60 -660 0 0 {name=p4 lab=SLP}
C {ipin.sym} 60 -640 0 0 {name=p5 lab=SLPB}
C {ipin.sym} 60 -620 0 0 {name=p6 lab=KICK}
C {iopin.sym} 60 -600 0 0 {name=p7 lab=K}
C {ipin.sym} 60 -580 0 0 {name=p8 lab=VBN}
C {iopin.sym} 60 -560 0 0 {name=p9 lab=VL1}
C {iopin.sym} 60 -540 0 0 {name=p10 lab=VL2}
C {iopin.sym} 60 -520 0 0 {name=p11 lab=VDX}
C {iopin.sym} 60 -500 0 0 {name=p12 lab=RGX}
C {iopin.sym} 60 -480 0 0 {name=p13 lab=VDD}
C {iopin.sym} 60 -460 0 0 {name=p14 lab=VSS}
C {iopin.sym} 60 -440 0 0 {name=p15 lab=RGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l2 lab=SEL_N}
C {lab_pin.sym} 260 200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 230 0 1 {name=l4 lab=sel}
T {MP1: row select} 300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l5 lab=sel}
C {lab_pin.sym} 660 200 0 0 {name=l6 lab=SEL_N}
C {lab_pin.sym} 700 200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 700 230 0 1 {name=l8 lab=VSS}
T {MN1: row select} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MP20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 1140 200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1140 230 0 1 {name=l12 lab=r1n}
T {MP20: read phase one} 1180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MP21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1540 200 0 0 {name=l14 lab=RPH}
C {lab_pin.sym} 1580 200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1580 230 0 1 {name=l16 lab=r1n}
T {MP21: read phase one} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 460 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 1 {name=l17 lab=r1n}
C {lab_pin.sym} 220 460 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 260 460 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 260 490 0 1 {name=l20 lab=2_s1}
T {MN20: read phase one} 300 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 460 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 430 0 1 {name=l21 lab=2_s1}
C {lab_pin.sym} 660 460 0 0 {name=l22 lab=RPH}
C {lab_pin.sym} 700 460 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 700 490 0 1 {name=l24 lab=VSS}
T {MN21: read phase one} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 460 0 0 {name=MP30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1100 460 0 0 {name=l26 lab=sel}
C {lab_pin.sym} 1140 460 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1140 490 0 1 {name=l28 lab=w1n}
T {MP30: write phase one} 1180 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 460 0 0 {name=MP31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1540 460 0 0 {name=l30 lab=WPH}
C {lab_pin.sym} 1580 460 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1580 490 0 1 {name=l32 lab=w1n}
T {MP31: write phase one} 1620 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 720 0 0 {name=MN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l33 lab=w1n}
C {lab_pin.sym} 220 720 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 260 720 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 260 750 0 1 {name=l36 lab=3_s1}
T {MN30: write phase one} 300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 720 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 690 0 1 {name=l37 lab=3_s1}
C {lab_pin.sym} 660 720 0 0 {name=l38 lab=WPH}
C {lab_pin.sym} 700 720 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 700 750 0 1 {name=l40 lab=VSS}
T {MN31: write phase one} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 720 0 0 {name=MP40 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1100 720 0 0 {name=l42 lab=r1n}
C {lab_pin.sym} 1140 720 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1140 750 0 1 {name=l44 lab=h1n}
T {MP40: hold VL1} 1180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 720 0 0 {name=MP41 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1540 720 0 0 {name=l46 lab=w1n}
C {lab_pin.sym} 1580 720 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1580 750 0 1 {name=l48 lab=h1n}
T {MP41: hold VL1} 1620 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 980 0 0 {name=MP42 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 950 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 220 980 0 0 {name=l50 lab=SLPB}
C {lab_pin.sym} 260 980 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 260 1010 0 1 {name=l52 lab=h1n}
T {MP42: hold VL1} 300 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 980 0 0 {name=MN40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 950 0 1 {name=l53 lab=h1n}
C {lab_pin.sym} 660 980 0 0 {name=l54 lab=r1n}
C {lab_pin.sym} 700 980 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 700 1010 0 1 {name=l56 lab=4_s1}
T {MN40: hold VL1} 740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 980 0 0 {name=MN41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 950 0 1 {name=l57 lab=4_s1}
C {lab_pin.sym} 1100 980 0 0 {name=l58 lab=w1n}
C {lab_pin.sym} 1140 980 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1140 1010 0 1 {name=l60 lab=4_s2}
T {MN41: hold VL1} 1180 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 980 0 0 {name=MN42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 950 0 1 {name=l61 lab=4_s2}
C {lab_pin.sym} 1540 980 0 0 {name=l62 lab=SLPB}
C {lab_pin.sym} 1580 980 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 1010 0 1 {name=l64 lab=VSS}
T {MN42: hold VL1} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1240 0 0 {name=MP50 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1210 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 220 1240 0 0 {name=l66 lab=w1n}
C {lab_pin.sym} 260 1240 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 260 1270 0 1 {name=l68 lab=h2n}
T {MP50: hold VL2} 300 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1240 0 0 {name=MP51 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1210 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 660 1240 0 0 {name=l70 lab=SLPB}
C {lab_pin.sym} 700 1240 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 700 1270 0 1 {name=l72 lab=h2n}
T {MP51: hold VL2} 740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1240 0 0 {name=MN50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1210 0 1 {name=l73 lab=h2n}
C {lab_pin.sym} 1100 1240 0 0 {name=l74 lab=w1n}
C {lab_pin.sym} 1140 1240 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1140 1270 0 1 {name=l76 lab=5_s1}
T {MN50: hold VL2} 1180 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1240 0 0 {name=MN51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1210 0 1 {name=l77 lab=5_s1}
C {lab_pin.sym} 1540 1240 0 0 {name=l78 lab=SLPB}
C {lab_pin.sym} 1580 1240 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1580 1270 0 1 {name=l80 lab=VSS}
T {MN51: hold VL2} 1620 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1500 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1470 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 220 1500 0 0 {name=l82 lab=KICK}
C {lab_pin.sym} 260 1500 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 260 1530 0 1 {name=l84 lab=kickb}
T {MP6: kick enable} 300 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1500 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1470 0 1 {name=l85 lab=kickb}
C {lab_pin.sym} 660 1500 0 0 {name=l86 lab=KICK}
C {lab_pin.sym} 700 1500 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 700 1530 0 1 {name=l88 lab=VSS}
T {MN6: kick enable} 740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1500 0 0 {name=MP7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1470 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1100 1500 0 0 {name=l90 lab=r1n}
C {lab_pin.sym} 1140 1500 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1140 1530 0 1 {name=l92 lab=gr1}
T {MP7: gate swing VDD to RGND} 1180 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l93 lab=gr1}
C {lab_pin.sym} 1540 1500 0 0 {name=l94 lab=r1n}
C {lab_pin.sym} 1580 1500 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1580 1530 0 1 {name=l96 lab=RGND}
T {MN7: gate swing VDD to RGND} 1620 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1760 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1730 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 220 1760 0 0 {name=l98 lab=w1n}
C {lab_pin.sym} 260 1760 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 260 1790 0 1 {name=l100 lab=gr2}
T {MP8: gate swing VDD to RGND} 300 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1760 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1730 0 1 {name=l101 lab=gr2}
C {lab_pin.sym} 660 1760 0 0 {name=l102 lab=w1n}
C {lab_pin.sym} 700 1760 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 700 1790 0 1 {name=l104 lab=RGND}
T {MN8: gate swing VDD to RGND} 740 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1760 0 0 {name=MP9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1730 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1100 1760 0 0 {name=l106 lab=h1n}
C {lab_pin.sym} 1140 1760 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1140 1790 0 1 {name=l108 lab=gh1}
T {MP9: hold gate off at RGND} 1180 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=MN9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 1 {name=l109 lab=gh1}
C {lab_pin.sym} 1540 1760 0 0 {name=l110 lab=h1n}
C {lab_pin.sym} 1580 1760 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1580 1790 0 1 {name=l112 lab=RGND}
T {MN9: hold gate off at RGND} 1620 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2020 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1990 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 220 2020 0 0 {name=l114 lab=h2n}
C {lab_pin.sym} 260 2020 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 260 2050 0 1 {name=l116 lab=gh2}
T {MP10: hold gate off at RGND} 300 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2020 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1990 0 1 {name=l117 lab=gh2}
C {lab_pin.sym} 660 2020 0 0 {name=l118 lab=h2n}
C {lab_pin.sym} 700 2020 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 700 2050 0 1 {name=l120 lab=RGND}
T {MN10: hold gate off at RGND} 740 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2020 0 0 {name=MH1 l=0.13u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1990 0 1 {name=l121 lab=VL1}
C {lab_pin.sym} 1100 2020 0 0 {name=l122 lab=gh1}
C {lab_pin.sym} 1140 2020 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1140 2050 0 1 {name=l124 lab=VSS}
T {MH1: hold, 16 read-0 cells in phase two with BL precharged} 1180 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2020 0 0 {name=MR1 l=0.13u w=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1990 0 1 {name=l125 lab=VL1}
C {lab_pin.sym} 1540 2020 0 0 {name=l126 lab=gr1}
C {lab_pin.sym} 1580 2020 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1580 2050 0 1 {name=l128 lab=RGX}
T {MR1: read phase one, 16 cell currents} 1620 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2280 0 0 {name=MW1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2250 0 1 {name=l129 lab=VDX}
C {lab_pin.sym} 220 2280 0 0 {name=l130 lab=w1n}
C {lab_pin.sym} 260 2280 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 260 2310 0 1 {name=l132 lab=VL1}
T {MW1: write phase one pull-up} 300 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2280 0 0 {name=MH2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2250 0 1 {name=l133 lab=VL2}
C {lab_pin.sym} 660 2280 0 0 {name=l134 lab=gh2}
C {lab_pin.sym} 700 2280 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 700 2310 0 1 {name=l136 lab=VSS}
T {MH2: hold, N12 side} 740 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2280 0 0 {name=MR2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2250 0 1 {name=l137 lab=VL2}
C {lab_pin.sym} 1100 2280 0 0 {name=l138 lab=gr2}
C {lab_pin.sym} 1140 2280 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1140 2310 0 1 {name=l140 lab=RGX}
T {MR2: write phase one, trip assist} 1180 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2280 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2250 0 1 {name=l141 lab=VL1}
C {lab_pin.sym} 1540 2280 0 0 {name=l142 lab=SLP}
C {lab_pin.sym} 1580 2280 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1580 2310 0 1 {name=l144 lab=VL2}
T {MT: standby tie} 1620 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2540 0 0 {name=MC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2510 0 1 {name=l145 lab=VL2}
C {lab_pin.sym} 220 2540 0 0 {name=l146 lab=VL2}
C {lab_pin.sym} 260 2540 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 260 2570 0 1 {name=l148 lab=clamp}
T {MC1: clamp, two diodes} 300 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2540 0 0 {name=MC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2510 0 1 {name=l149 lab=clamp}
C {lab_pin.sym} 660 2540 0 0 {name=l150 lab=clamp}
C {lab_pin.sym} 700 2540 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 700 2570 0 1 {name=l152 lab=VSS}
T {MC2: clamp, two diodes} 740 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2540 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2510 0 1 {name=l153 lab=K}
C {lab_pin.sym} 1100 2540 0 0 {name=l154 lab=kickb}
C {lab_pin.sym} 1140 2540 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1140 2570 0 1 {name=l156 lab=kmid}
T {MK1: kick switch} 1180 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2540 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2510 0 1 {name=l157 lab=kmid}
C {lab_pin.sym} 1540 2540 0 0 {name=l158 lab=VL2}
C {lab_pin.sym} 1580 2540 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1580 2570 0 1 {name=l160 lab=VL2}
T {MK2: kick level, one sixteenth of srcref follower} 1620 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2800 0 0 {name=MK3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2770 0 1 {name=l161 lab=VL2}
C {lab_pin.sym} 220 2800 0 0 {name=l162 lab=VBN}
C {lab_pin.sym} 260 2800 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 260 2830 0 1 {name=l164 lab=VSS}
T {MK3: kick sink, mirror of srcref bias} 300 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 2800 0 0 {name=CVL1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 680 2770 0 1 {name=l165 lab=VL1}
C {lab_pin.sym} 680 2830 0 1 {name=l166 lab=VSS}
T {CVL1: driver to array wire} 740 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 2800 0 0 {name=CVL2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 2770 0 1 {name=l167 lab=VL2}
C {lab_pin.sym} 1120 2830 0 1 {name=l168 lab=VSS}
T {CVL2: driver to array wire} 1180 2740 0 0 0.2 0.2 {}
