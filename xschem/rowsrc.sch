v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row source driver: VL1 and VL2 of one row} 40 -480 0 0 0.3 0.3 {}
C {ipin.sym} 60 -440 0 0 {name=p1 lab=SEL_N}
C {ipin.sym} 60 -420 0 0 {name=p2 lab=RPH}
C {ipin.sym} 60 -400 0 0 {name=p3 lab=WPH}
C {ipin.sym} 60 -380 0 0 {name=p4 lab=SLP}
C {ipin.sym} 60 -360 0 0 {name=p5 lab=KICK}
C {iopin.sym} 60 -340 0 0 {name=p6 lab=VL1}
C {iopin.sym} 60 -320 0 0 {name=p7 lab=VL2}
C {iopin.sym} 60 -300 0 0 {name=p8 lab=VS}
C {iopin.sym} 60 -280 0 0 {name=p9 lab=VDX}
C {iopin.sym} 60 -260 0 0 {name=p10 lab=RGX}
C {iopin.sym} 60 -240 0 0 {name=p11 lab=VDG}
C {iopin.sym} 60 -220 0 0 {name=p12 lab=VDD}
C {iopin.sym} 60 -200 0 0 {name=p13 lab=VSS}
C {iopin.sym} 60 -180 0 0 {name=p14 lab=RGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MPS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l1 lab=VDG}
C {lab_pin.sym} 220 200 0 0 {name=l2 lab=SEL_N}
C {lab_pin.sym} 260 200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 230 0 1 {name=l4 lab=sel}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l5 lab=sel}
C {lab_pin.sym} 660 200 0 0 {name=l6 lab=SEL_N}
C {lab_pin.sym} 700 200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 700 230 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l9 lab=sel}
C {lab_pin.sym} 1100 200 0 0 {name=l10 lab=SLP}
C {lab_pin.sym} 1140 200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1140 230 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l13 lab=VDG}
C {lab_pin.sym} 1540 200 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 1580 200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1580 230 0 1 {name=l16 lab=r1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 460 0 0 {name=MPR2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 1 {name=l17 lab=VDG}
C {lab_pin.sym} 220 460 0 0 {name=l18 lab=RPH}
C {lab_pin.sym} 260 460 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 260 490 0 1 {name=l20 lab=r1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 460 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 430 0 1 {name=l21 lab=r1n}
C {lab_pin.sym} 660 460 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 700 460 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 700 490 0 1 {name=l24 lab=nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 460 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l25 lab=nr}
C {lab_pin.sym} 1100 460 0 0 {name=l26 lab=RPH}
C {lab_pin.sym} 1140 460 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1140 490 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 460 0 0 {name=MPW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l29 lab=VDG}
C {lab_pin.sym} 1540 460 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 1580 460 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1580 490 0 1 {name=l32 lab=w1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 720 0 0 {name=MPW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l33 lab=VDG}
C {lab_pin.sym} 220 720 0 0 {name=l34 lab=WPH}
C {lab_pin.sym} 260 720 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 260 750 0 1 {name=l36 lab=w1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 720 0 0 {name=MNW1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 690 0 1 {name=l37 lab=w1n}
C {lab_pin.sym} 660 720 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 700 720 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 700 750 0 1 {name=l40 lab=nw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 720 0 0 {name=MNW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 1 {name=l41 lab=nw}
C {lab_pin.sym} 1100 720 0 0 {name=l42 lab=WPH}
C {lab_pin.sym} 1140 720 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1140 750 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 720 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l45 lab=VDG}
C {lab_pin.sym} 1540 720 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 1580 720 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1580 750 0 1 {name=l48 lab=ir1}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 980 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 950 0 1 {name=l49 lab=VDG}
C {lab_pin.sym} 220 980 0 0 {name=l50 lab=RPH}
C {lab_pin.sym} 260 980 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 260 1010 0 1 {name=l52 lab=ir1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 980 0 0 {name=MNA1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 950 0 1 {name=l53 lab=ir1}
C {lab_pin.sym} 660 980 0 0 {name=l54 lab=sel}
C {lab_pin.sym} 700 980 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 700 1010 0 1 {name=l56 lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 980 0 0 {name=MNA2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 950 0 1 {name=l57 lab=na}
C {lab_pin.sym} 1100 980 0 0 {name=l58 lab=RPH}
C {lab_pin.sym} 1140 980 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1140 1010 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 980 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 950 0 1 {name=l61 lab=ir1}
C {lab_pin.sym} 1540 980 0 0 {name=l62 lab=SLP}
C {lab_pin.sym} 1580 980 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 1010 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1240 0 0 {name=MPB1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1210 0 1 {name=l65 lab=VDG}
C {lab_pin.sym} 220 1240 0 0 {name=l66 lab=sel}
C {lab_pin.sym} 260 1240 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 260 1270 0 1 {name=l68 lab=ir2}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1240 0 0 {name=MPB2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1210 0 1 {name=l69 lab=VDG}
C {lab_pin.sym} 660 1240 0 0 {name=l70 lab=WPH}
C {lab_pin.sym} 700 1240 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 700 1270 0 1 {name=l72 lab=ir2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1240 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1210 0 1 {name=l73 lab=ir2}
C {lab_pin.sym} 1100 1240 0 0 {name=l74 lab=sel}
C {lab_pin.sym} 1140 1240 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1140 1270 0 1 {name=l76 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1240 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1210 0 1 {name=l77 lab=nb}
C {lab_pin.sym} 1540 1240 0 0 {name=l78 lab=WPH}
C {lab_pin.sym} 1580 1240 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1580 1270 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1500 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1470 0 1 {name=l81 lab=ir2}
C {lab_pin.sym} 220 1500 0 0 {name=l82 lab=SLP}
C {lab_pin.sym} 260 1500 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 260 1530 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1500 0 0 {name=MPC1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1470 0 1 {name=l85 lab=VDG}
C {lab_pin.sym} 660 1500 0 0 {name=l86 lab=r1n}
C {lab_pin.sym} 700 1500 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 700 1530 0 1 {name=l88 lab=ih1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1500 0 0 {name=MPC2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1470 0 1 {name=l89 lab=VDG}
C {lab_pin.sym} 1100 1500 0 0 {name=l90 lab=w1n}
C {lab_pin.sym} 1140 1500 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1140 1530 0 1 {name=l92 lab=ih1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=MNC1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l93 lab=ih1}
C {lab_pin.sym} 1540 1500 0 0 {name=l94 lab=r1n}
C {lab_pin.sym} 1580 1500 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1580 1530 0 1 {name=l96 lab=nc}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1760 0 0 {name=MNC2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1730 0 1 {name=l97 lab=nc}
C {lab_pin.sym} 220 1760 0 0 {name=l98 lab=w1n}
C {lab_pin.sym} 260 1760 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 260 1790 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1760 0 0 {name=MNC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1730 0 1 {name=l101 lab=ih1}
C {lab_pin.sym} 660 1760 0 0 {name=l102 lab=SLP}
C {lab_pin.sym} 700 1760 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 700 1790 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1760 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1730 0 1 {name=l105 lab=VDG}
C {lab_pin.sym} 1100 1760 0 0 {name=l106 lab=w1n}
C {lab_pin.sym} 1140 1760 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1140 1790 0 1 {name=l108 lab=ih2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 1 {name=l109 lab=ih2}
C {lab_pin.sym} 1540 1760 0 0 {name=l110 lab=w1n}
C {lab_pin.sym} 1580 1760 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1580 1790 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2020 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1990 0 1 {name=l113 lab=ih2}
C {lab_pin.sym} 220 2020 0 0 {name=l114 lab=SLP}
C {lab_pin.sym} 260 2020 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 260 2050 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2020 0 0 {name=MP7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1990 0 1 {name=l117 lab=VDG}
C {lab_pin.sym} 660 2020 0 0 {name=l118 lab=ir1}
C {lab_pin.sym} 700 2020 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 700 2050 0 1 {name=l120 lab=gr1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2020 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1990 0 1 {name=l121 lab=gr1}
C {lab_pin.sym} 1100 2020 0 0 {name=l122 lab=ir1}
C {lab_pin.sym} 1140 2020 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1140 2050 0 1 {name=l124 lab=RGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2020 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1990 0 1 {name=l125 lab=VDG}
C {lab_pin.sym} 1540 2020 0 0 {name=l126 lab=ir2}
C {lab_pin.sym} 1580 2020 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1580 2050 0 1 {name=l128 lab=gr2}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2280 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2250 0 1 {name=l129 lab=gr2}
C {lab_pin.sym} 220 2280 0 0 {name=l130 lab=ir2}
C {lab_pin.sym} 260 2280 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 260 2310 0 1 {name=l132 lab=RGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2280 0 0 {name=MP9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2250 0 1 {name=l133 lab=VDG}
C {lab_pin.sym} 660 2280 0 0 {name=l134 lab=ih1}
C {lab_pin.sym} 700 2280 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 700 2310 0 1 {name=l136 lab=gh1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2280 0 0 {name=MN9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2250 0 1 {name=l137 lab=gh1}
C {lab_pin.sym} 1100 2280 0 0 {name=l138 lab=ih1}
C {lab_pin.sym} 1140 2280 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1140 2310 0 1 {name=l140 lab=RGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2280 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2250 0 1 {name=l141 lab=VDG}
C {lab_pin.sym} 1540 2280 0 0 {name=l142 lab=ih2}
C {lab_pin.sym} 1580 2280 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1580 2310 0 1 {name=l144 lab=gh2}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2540 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2510 0 1 {name=l145 lab=gh2}
C {lab_pin.sym} 220 2540 0 0 {name=l146 lab=ih2}
C {lab_pin.sym} 260 2540 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 260 2570 0 1 {name=l148 lab=RGND}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2540 0 0 {name=MK7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2510 0 1 {name=l149 lab=gr1}
C {lab_pin.sym} 660 2540 0 0 {name=l150 lab=KICK}
C {lab_pin.sym} 700 2540 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 700 2570 0 1 {name=l152 lab=RGND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2540 0 0 {name=MK8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2510 0 1 {name=l153 lab=gr2}
C {lab_pin.sym} 1100 2540 0 0 {name=l154 lab=KICK}
C {lab_pin.sym} 1140 2540 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1140 2570 0 1 {name=l156 lab=RGND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2540 0 0 {name=MK9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2510 0 1 {name=l157 lab=gh1}
C {lab_pin.sym} 1540 2540 0 0 {name=l158 lab=KICK}
C {lab_pin.sym} 1580 2540 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1580 2570 0 1 {name=l160 lab=RGND}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2800 0 0 {name=MK10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2770 0 1 {name=l161 lab=gh2}
C {lab_pin.sym} 220 2800 0 0 {name=l162 lab=KICK}
C {lab_pin.sym} 260 2800 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 260 2830 0 1 {name=l164 lab=RGND}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2800 0 0 {name=MH1 l=0.13u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2770 0 1 {name=l165 lab=VL1}
C {lab_pin.sym} 660 2800 0 0 {name=l166 lab=gh1}
C {lab_pin.sym} 700 2800 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 700 2830 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2800 0 0 {name=MR1 l=0.13u w=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2770 0 1 {name=l169 lab=VL1}
C {lab_pin.sym} 1100 2800 0 0 {name=l170 lab=gr1}
C {lab_pin.sym} 1140 2800 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1140 2830 0 1 {name=l172 lab=RGX}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2800 0 0 {name=MW1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=l173 lab=VDX}
C {lab_pin.sym} 1540 2800 0 0 {name=l174 lab=w1n}
C {lab_pin.sym} 1580 2800 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1580 2830 0 1 {name=l176 lab=VL1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3060 0 0 {name=MH2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 3030 0 1 {name=l177 lab=VL2}
C {lab_pin.sym} 220 3060 0 0 {name=l178 lab=gh2}
C {lab_pin.sym} 260 3060 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 260 3090 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3060 0 0 {name=MR2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3030 0 1 {name=l181 lab=VL2}
C {lab_pin.sym} 660 3060 0 0 {name=l182 lab=gr2}
C {lab_pin.sym} 700 3060 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 700 3090 0 1 {name=l184 lab=RGX}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3060 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3030 0 1 {name=l185 lab=VL1}
C {lab_pin.sym} 1100 3060 0 0 {name=l186 lab=SLP}
C {lab_pin.sym} 1140 3060 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1140 3090 0 1 {name=l188 lab=VS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3060 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3030 0 1 {name=l189 lab=VL2}
C {lab_pin.sym} 1540 3060 0 0 {name=l190 lab=SLP}
C {lab_pin.sym} 1580 3060 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1580 3090 0 1 {name=l192 lab=VS}
