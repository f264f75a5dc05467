v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source reference: standby node, replica, kick and shared switches} 40 -420 0 0 0.3 0.3 {}
C {ipin.sym} 60 -380 0 0 {name=p1 lab=SLP}
C {ipin.sym} 60 -360 0 0 {name=p2 lab=KICK}
C {ipin.sym} 60 -340 0 0 {name=p3 lab=RST_N}
C {iopin.sym} 60 -320 0 0 {name=p4 lab=VR}
C {iopin.sym} 60 -300 0 0 {name=p5 lab=VS}
C {iopin.sym} 60 -280 0 0 {name=p6 lab=VDX}
C {iopin.sym} 60 -260 0 0 {name=p7 lab=RGX}
C {iopin.sym} 60 -240 0 0 {name=p8 lab=VDG}
C {iopin.sym} 60 -220 0 0 {name=p9 lab=VDD}
C {iopin.sym} 60 -200 0 0 {name=p10 lab=VSS}
C {iopin.sym} 60 -180 0 0 {name=p11 lab=RGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l2 lab=KICK}
C {lab_pin.sym} 260 200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 230 0 1 {name=l4 lab=kickb}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MNK l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l5 lab=kickb}
C {lab_pin.sym} 660 200 0 0 {name=l6 lab=KICK}
C {lab_pin.sym} 700 200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 700 230 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MPR l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l10 lab=RST_N}
C {lab_pin.sym} 1140 200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1140 230 0 1 {name=l12 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l13 lab=rst}
C {lab_pin.sym} 1540 200 0 0 {name=l14 lab=RST_N}
C {lab_pin.sym} 1580 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 230 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 460 0 0 {name=MP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 460 0 0 {name=l18 lab=SLP}
C {lab_pin.sym} 260 460 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 260 490 0 1 {name=l20 lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 460 0 0 {name=MP2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 430 0 1 {name=l21 lab=gp}
C {lab_pin.sym} 660 460 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 700 460 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 700 490 0 1 {name=l24 lab=grx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 460 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l25 lab=grx}
C {lab_pin.sym} 1100 460 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1140 460 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1140 490 0 1 {name=l28 lab=RGND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 460 0 0 {name=MN2K l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l29 lab=grx}
C {lab_pin.sym} 1540 460 0 0 {name=l30 lab=KICK}
C {lab_pin.sym} 1580 460 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 490 0 1 {name=l32 lab=RGND}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 720 0 0 {name=MRX l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l33 lab=RGX}
C {lab_pin.sym} 220 720 0 0 {name=l34 lab=grx}
C {lab_pin.sym} 260 720 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 260 750 0 1 {name=l36 lab=rgm}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 720 0 0 {name=MRY l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 690 0 1 {name=l37 lab=rgm}
C {lab_pin.sym} 660 720 0 0 {name=l38 lab=grx}
C {lab_pin.sym} 700 720 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 700 750 0 1 {name=l40 lab=RGND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 720 0 0 {name=MRG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 1 {name=l41 lab=RGX}
C {lab_pin.sym} 1100 720 0 0 {name=l42 lab=SLP}
C {lab_pin.sym} 1140 720 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1140 750 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 720 0 0 {name=MHX l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1540 720 0 0 {name=l46 lab=SLP}
C {lab_pin.sym} 1580 720 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1580 750 0 1 {name=l48 lab=VDX}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 980 0 0 {name=MGA l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 950 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 220 980 0 0 {name=l50 lab=SLP}
C {lab_pin.sym} 260 980 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 260 1010 0 1 {name=l52 lab=vg}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 980 0 0 {name=MGB l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 950 0 1 {name=l53 lab=vg}
C {lab_pin.sym} 660 980 0 0 {name=l54 lab=SLP}
C {lab_pin.sym} 700 980 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 700 1010 0 1 {name=l56 lab=VDG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 980 0 0 {name=MGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 950 0 1 {name=l57 lab=VDG}
C {lab_pin.sym} 1100 980 0 0 {name=l58 lab=SLP}
C {lab_pin.sym} 1140 980 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1140 1010 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 980 0 0 {name=CVDG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 950 0 1 {name=l61 lab=VDG}
C {lab_pin.sym} 1560 1010 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1240 0 0 {name=MLP0 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1210 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 220 1240 0 0 {name=l64 lab=VS}
C {lab_pin.sym} 260 1240 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 260 1270 0 1 {name=l66 lab=nb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1240 0 0 {name=MLP1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1210 0 1 {name=l67 lab=nb1}
C {lab_pin.sym} 660 1240 0 0 {name=l68 lab=VS}
C {lab_pin.sym} 700 1240 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 700 1270 0 1 {name=l70 lab=nb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1240 0 0 {name=MLP2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1210 0 1 {name=l71 lab=nb2}
C {lab_pin.sym} 1100 1240 0 0 {name=l72 lab=VS}
C {lab_pin.sym} 1140 1240 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1140 1270 0 1 {name=l74 lab=nb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1240 0 0 {name=MLP3 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1210 0 1 {name=l75 lab=nb3}
C {lab_pin.sym} 1540 1240 0 0 {name=l76 lab=VS}
C {lab_pin.sym} 1580 1240 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 1270 0 1 {name=l78 lab=nb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1500 0 0 {name=MLP4 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1470 0 1 {name=l79 lab=nb4}
C {lab_pin.sym} 220 1500 0 0 {name=l80 lab=VS}
C {lab_pin.sym} 260 1500 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 260 1530 0 1 {name=l82 lab=nb5}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1500 0 0 {name=MLP5 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1470 0 1 {name=l83 lab=nb5}
C {lab_pin.sym} 660 1500 0 0 {name=l84 lab=VS}
C {lab_pin.sym} 700 1500 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 700 1530 0 1 {name=l86 lab=nb6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1500 0 0 {name=MLP6 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1470 0 1 {name=l87 lab=nb6}
C {lab_pin.sym} 1100 1500 0 0 {name=l88 lab=VS}
C {lab_pin.sym} 1140 1500 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1140 1530 0 1 {name=l90 lab=nb7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1500 0 0 {name=MLP7 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l91 lab=nb7}
C {lab_pin.sym} 1540 1500 0 0 {name=l92 lab=VS}
C {lab_pin.sym} 1580 1500 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1580 1530 0 1 {name=l94 lab=nb8}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1760 0 0 {name=MLP8 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1730 0 1 {name=l95 lab=nb8}
C {lab_pin.sym} 220 1760 0 0 {name=l96 lab=VS}
C {lab_pin.sym} 260 1760 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 260 1790 0 1 {name=l98 lab=nb9}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1760 0 0 {name=MLP9 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1730 0 1 {name=l99 lab=nb9}
C {lab_pin.sym} 660 1760 0 0 {name=l100 lab=VS}
C {lab_pin.sym} 700 1760 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 700 1790 0 1 {name=l102 lab=nb10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1760 0 0 {name=MLP10 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1730 0 1 {name=l103 lab=nb10}
C {lab_pin.sym} 1100 1760 0 0 {name=l104 lab=VS}
C {lab_pin.sym} 1140 1760 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1140 1790 0 1 {name=l106 lab=nb11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1760 0 0 {name=MLP11 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 1 {name=l107 lab=nb11}
C {lab_pin.sym} 1540 1760 0 0 {name=l108 lab=VS}
C {lab_pin.sym} 1580 1760 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1580 1790 0 1 {name=l110 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2020 0 0 {name=MSS0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1990 0 1 {name=l111 lab=nb}
C {lab_pin.sym} 220 2020 0 0 {name=l112 lab=VR}
C {lab_pin.sym} 260 2020 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 260 2050 0 1 {name=l114 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2020 0 0 {name=MSS1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1990 0 1 {name=l115 lab=nb}
C {lab_pin.sym} 660 2020 0 0 {name=l116 lab=VR}
C {lab_pin.sym} 700 2020 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 700 2050 0 1 {name=l118 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2020 0 0 {name=MSS2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1990 0 1 {name=l119 lab=nb}
C {lab_pin.sym} 1100 2020 0 0 {name=l120 lab=VR}
C {lab_pin.sym} 1140 2020 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1140 2050 0 1 {name=l122 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2020 0 0 {name=MSS3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1990 0 1 {name=l123 lab=nb}
C {lab_pin.sym} 1540 2020 0 0 {name=l124 lab=VR}
C {lab_pin.sym} 1580 2020 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1580 2050 0 1 {name=l126 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2280 0 0 {name=MSS4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2250 0 1 {name=l127 lab=nb}
C {lab_pin.sym} 220 2280 0 0 {name=l128 lab=VR}
C {lab_pin.sym} 260 2280 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 260 2310 0 1 {name=l130 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2280 0 0 {name=MSS5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2250 0 1 {name=l131 lab=nb}
C {lab_pin.sym} 660 2280 0 0 {name=l132 lab=VR}
C {lab_pin.sym} 700 2280 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 700 2310 0 1 {name=l134 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2280 0 0 {name=MSS6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2250 0 1 {name=l135 lab=nb}
C {lab_pin.sym} 1100 2280 0 0 {name=l136 lab=VR}
C {lab_pin.sym} 1140 2280 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1140 2310 0 1 {name=l138 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2280 0 0 {name=MSS7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2250 0 1 {name=l139 lab=nb}
C {lab_pin.sym} 1540 2280 0 0 {name=l140 lab=VR}
C {lab_pin.sym} 1580 2280 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1580 2310 0 1 {name=l142 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2540 0 0 {name=MSS8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2510 0 1 {name=l143 lab=nb}
C {lab_pin.sym} 220 2540 0 0 {name=l144 lab=VR}
C {lab_pin.sym} 260 2540 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 260 2570 0 1 {name=l146 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2540 0 0 {name=MSS9 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2510 0 1 {name=l147 lab=nb}
C {lab_pin.sym} 660 2540 0 0 {name=l148 lab=VR}
C {lab_pin.sym} 700 2540 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 700 2570 0 1 {name=l150 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2540 0 0 {name=MSS10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2510 0 1 {name=l151 lab=nb}
C {lab_pin.sym} 1100 2540 0 0 {name=l152 lab=VR}
C {lab_pin.sym} 1140 2540 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1140 2570 0 1 {name=l154 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2540 0 0 {name=MSS11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2510 0 1 {name=l155 lab=nb}
C {lab_pin.sym} 1540 2540 0 0 {name=l156 lab=VR}
C {lab_pin.sym} 1580 2540 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1580 2570 0 1 {name=l158 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2800 0 0 {name=MSS12 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2770 0 1 {name=l159 lab=nb}
C {lab_pin.sym} 220 2800 0 0 {name=l160 lab=VR}
C {lab_pin.sym} 260 2800 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 260 2830 0 1 {name=l162 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2800 0 0 {name=MSS13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2770 0 1 {name=l163 lab=nb}
C {lab_pin.sym} 660 2800 0 0 {name=l164 lab=VR}
C {lab_pin.sym} 700 2800 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 700 2830 0 1 {name=l166 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2800 0 0 {name=MSS14 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2770 0 1 {name=l167 lab=nb}
C {lab_pin.sym} 1100 2800 0 0 {name=l168 lab=VR}
C {lab_pin.sym} 1140 2800 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1140 2830 0 1 {name=l170 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2800 0 0 {name=MSS15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=l171 lab=nb}
C {lab_pin.sym} 1540 2800 0 0 {name=l172 lab=VR}
C {lab_pin.sym} 1580 2800 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1580 2830 0 1 {name=l174 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 3060 0 0 {name=MSS16 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3030 0 1 {name=l175 lab=nb}
C {lab_pin.sym} 220 3060 0 0 {name=l176 lab=VR}
C {lab_pin.sym} 260 3060 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 260 3090 0 1 {name=l178 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3060 0 0 {name=MSS17 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3030 0 1 {name=l179 lab=nb}
C {lab_pin.sym} 660 3060 0 0 {name=l180 lab=VR}
C {lab_pin.sym} 700 3060 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 700 3090 0 1 {name=l182 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3060 0 0 {name=MSS18 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3030 0 1 {name=l183 lab=nb}
C {lab_pin.sym} 1100 3060 0 0 {name=l184 lab=VR}
C {lab_pin.sym} 1140 3060 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1140 3090 0 1 {name=l186 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3060 0 0 {name=MSS19 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3030 0 1 {name=l187 lab=nb}
C {lab_pin.sym} 1540 3060 0 0 {name=l188 lab=VR}
C {lab_pin.sym} 1580 3060 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1580 3090 0 1 {name=l190 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 3320 0 0 {name=MSS20 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3290 0 1 {name=l191 lab=nb}
C {lab_pin.sym} 220 3320 0 0 {name=l192 lab=VR}
C {lab_pin.sym} 260 3320 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 260 3350 0 1 {name=l194 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3320 0 0 {name=MSS21 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3290 0 1 {name=l195 lab=nb}
C {lab_pin.sym} 660 3320 0 0 {name=l196 lab=VR}
C {lab_pin.sym} 700 3320 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 700 3350 0 1 {name=l198 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3320 0 0 {name=MSS22 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3290 0 1 {name=l199 lab=nb}
C {lab_pin.sym} 1100 3320 0 0 {name=l200 lab=VR}
C {lab_pin.sym} 1140 3320 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1140 3350 0 1 {name=l202 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3320 0 0 {name=MSS23 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3290 0 1 {name=l203 lab=nb}
C {lab_pin.sym} 1540 3320 0 0 {name=l204 lab=VR}
C {lab_pin.sym} 1580 3320 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1580 3350 0 1 {name=l206 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 3580 0 0 {name=MSS24 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3550 0 1 {name=l207 lab=nb}
C {lab_pin.sym} 220 3580 0 0 {name=l208 lab=VR}
C {lab_pin.sym} 260 3580 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 260 3610 0 1 {name=l210 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3580 0 0 {name=MSS25 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3550 0 1 {name=l211 lab=nb}
C {lab_pin.sym} 660 3580 0 0 {name=l212 lab=VR}
C {lab_pin.sym} 700 3580 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 700 3610 0 1 {name=l214 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3580 0 0 {name=MSS26 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3550 0 1 {name=l215 lab=nb}
C {lab_pin.sym} 1100 3580 0 0 {name=l216 lab=VR}
C {lab_pin.sym} 1140 3580 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1140 3610 0 1 {name=l218 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3580 0 0 {name=MSS27 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3550 0 1 {name=l219 lab=nb}
C {lab_pin.sym} 1540 3580 0 0 {name=l220 lab=VR}
C {lab_pin.sym} 1580 3580 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1580 3610 0 1 {name=l222 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 3840 0 0 {name=MSS28 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3810 0 1 {name=l223 lab=nb}
C {lab_pin.sym} 220 3840 0 0 {name=l224 lab=VR}
C {lab_pin.sym} 260 3840 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 260 3870 0 1 {name=l226 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3840 0 0 {name=MSS29 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3810 0 1 {name=l227 lab=nb}
C {lab_pin.sym} 660 3840 0 0 {name=l228 lab=VR}
C {lab_pin.sym} 700 3840 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 700 3870 0 1 {name=l230 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3840 0 0 {name=MSS30 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3810 0 1 {name=l231 lab=nb}
C {lab_pin.sym} 1100 3840 0 0 {name=l232 lab=VR}
C {lab_pin.sym} 1140 3840 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1140 3870 0 1 {name=l234 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3840 0 0 {name=MSS31 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3810 0 1 {name=l235 lab=nb}
C {lab_pin.sym} 1540 3840 0 0 {name=l236 lab=VR}
C {lab_pin.sym} 1580 3840 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 1580 3870 0 1 {name=l238 lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 4100 0 0 {name=MSR l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 4070 0 1 {name=l239 lab=nb}
C {lab_pin.sym} 220 4100 0 0 {name=l240 lab=VR}
C {lab_pin.sym} 260 4100 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 260 4130 0 1 {name=l242 lab=VR}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4100 0 0 {name=MGR l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 4070 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 660 4100 0 0 {name=l244 lab=VR}
C {lab_pin.sym} 700 4100 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 700 4130 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4100 0 0 {name=MCS0 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 4070 0 1 {name=l247 lab=VS}
C {lab_pin.sym} 1100 4100 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 1140 4100 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 1140 4130 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4100 0 0 {name=MCS1 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4070 0 1 {name=l251 lab=VS}
C {lab_pin.sym} 1540 4100 0 0 {name=l252 lab=VSS}
C {lab_pin.sym} 1580 4100 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 1580 4130 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 4360 0 0 {name=MCS2 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 4330 0 1 {name=l255 lab=VS}
C {lab_pin.sym} 220 4360 0 0 {name=l256 lab=VSS}
C {lab_pin.sym} 260 4360 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 260 4390 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4360 0 0 {name=MCS3 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 4330 0 1 {name=l259 lab=VS}
C {lab_pin.sym} 660 4360 0 0 {name=l260 lab=VSS}
C {lab_pin.sym} 700 4360 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 700 4390 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4360 0 0 {name=MCS4 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 4330 0 1 {name=l263 lab=VS}
C {lab_pin.sym} 1100 4360 0 0 {name=l264 lab=VSS}
C {lab_pin.sym} 1140 4360 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 1140 4390 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4360 0 0 {name=MCS5 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4330 0 1 {name=l267 lab=VS}
C {lab_pin.sym} 1540 4360 0 0 {name=l268 lab=VSS}
C {lab_pin.sym} 1580 4360 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 1580 4390 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 4620 0 0 {name=MCS6 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 4590 0 1 {name=l271 lab=VS}
C {lab_pin.sym} 220 4620 0 0 {name=l272 lab=VSS}
C {lab_pin.sym} 260 4620 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 260 4650 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4620 0 0 {name=MCS7 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 4590 0 1 {name=l275 lab=VS}
C {lab_pin.sym} 660 4620 0 0 {name=l276 lab=VSS}
C {lab_pin.sym} 700 4620 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 700 4650 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4620 0 0 {name=MCS8 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 4590 0 1 {name=l279 lab=VS}
C {lab_pin.sym} 1100 4620 0 0 {name=l280 lab=VSS}
C {lab_pin.sym} 1140 4620 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1140 4650 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4620 0 0 {name=MCS9 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4590 0 1 {name=l283 lab=VS}
C {lab_pin.sym} 1540 4620 0 0 {name=l284 lab=VSS}
C {lab_pin.sym} 1580 4620 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 1580 4650 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 4880 0 0 {name=MCS10 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 4850 0 1 {name=l287 lab=VS}
C {lab_pin.sym} 220 4880 0 0 {name=l288 lab=VSS}
C {lab_pin.sym} 260 4880 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 260 4910 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4880 0 0 {name=MCS11 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 4850 0 1 {name=l291 lab=VS}
C {lab_pin.sym} 660 4880 0 0 {name=l292 lab=VSS}
C {lab_pin.sym} 700 4880 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 700 4910 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4880 0 0 {name=MCS12 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 4850 0 1 {name=l295 lab=VS}
C {lab_pin.sym} 1100 4880 0 0 {name=l296 lab=VSS}
C {lab_pin.sym} 1140 4880 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 1140 4910 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4880 0 0 {name=MCS13 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4850 0 1 {name=l299 lab=VS}
C {lab_pin.sym} 1540 4880 0 0 {name=l300 lab=VSS}
C {lab_pin.sym} 1580 4880 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1580 4910 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 5140 0 0 {name=MCS14 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 5110 0 1 {name=l303 lab=VS}
C {lab_pin.sym} 220 5140 0 0 {name=l304 lab=VSS}
C {lab_pin.sym} 260 5140 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 260 5170 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 5140 0 0 {name=MCS15 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 5110 0 1 {name=l307 lab=VS}
C {lab_pin.sym} 660 5140 0 0 {name=l308 lab=VSS}
C {lab_pin.sym} 700 5140 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 700 5170 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 5140 0 0 {name=MCS16 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 5110 0 1 {name=l311 lab=VS}
C {lab_pin.sym} 1100 5140 0 0 {name=l312 lab=VSS}
C {lab_pin.sym} 1140 5140 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 1140 5170 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5140 0 0 {name=MCS17 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5110 0 1 {name=l315 lab=VS}
C {lab_pin.sym} 1540 5140 0 0 {name=l316 lab=VSS}
C {lab_pin.sym} 1580 5140 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 1580 5170 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 5400 0 0 {name=MCS18 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 5370 0 1 {name=l319 lab=VS}
C {lab_pin.sym} 220 5400 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 260 5400 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 260 5430 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 5400 0 0 {name=MCS19 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 5370 0 1 {name=l323 lab=VS}
C {lab_pin.sym} 660 5400 0 0 {name=l324 lab=VSS}
C {lab_pin.sym} 700 5400 0 1 {name=l325 lab=VDD}
C {lab_pin.sym} 700 5430 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 5400 0 0 {name=MCS20 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 5370 0 1 {name=l327 lab=VS}
C {lab_pin.sym} 1100 5400 0 0 {name=l328 lab=VSS}
C {lab_pin.sym} 1140 5400 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 1140 5430 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5400 0 0 {name=MCS21 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5370 0 1 {name=l331 lab=VS}
C {lab_pin.sym} 1540 5400 0 0 {name=l332 lab=VSS}
C {lab_pin.sym} 1580 5400 0 1 {name=l333 lab=VDD}
C {lab_pin.sym} 1580 5430 0 1 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 5660 0 0 {name=MCS22 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 5630 0 1 {name=l335 lab=VS}
C {lab_pin.sym} 220 5660 0 0 {name=l336 lab=VSS}
C {lab_pin.sym} 260 5660 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 260 5690 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 5660 0 0 {name=MCS23 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 5630 0 1 {name=l339 lab=VS}
C {lab_pin.sym} 660 5660 0 0 {name=l340 lab=VSS}
C {lab_pin.sym} 700 5660 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 700 5690 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 5660 0 0 {name=MCS24 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 5630 0 1 {name=l343 lab=VS}
C {lab_pin.sym} 1100 5660 0 0 {name=l344 lab=VSS}
C {lab_pin.sym} 1140 5660 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 1140 5690 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5660 0 0 {name=MCS25 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5630 0 1 {name=l347 lab=VS}
C {lab_pin.sym} 1540 5660 0 0 {name=l348 lab=VSS}
C {lab_pin.sym} 1580 5660 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} 1580 5690 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 5920 0 0 {name=MCS26 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 5890 0 1 {name=l351 lab=VS}
C {lab_pin.sym} 220 5920 0 0 {name=l352 lab=VSS}
C {lab_pin.sym} 260 5920 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 260 5950 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 5920 0 0 {name=MCS27 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 5890 0 1 {name=l355 lab=VS}
C {lab_pin.sym} 660 5920 0 0 {name=l356 lab=VSS}
C {lab_pin.sym} 700 5920 0 1 {name=l357 lab=VDD}
C {lab_pin.sym} 700 5950 0 1 {name=l358 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 5920 0 0 {name=MCS28 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 5890 0 1 {name=l359 lab=VS}
C {lab_pin.sym} 1100 5920 0 0 {name=l360 lab=VSS}
C {lab_pin.sym} 1140 5920 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 1140 5950 0 1 {name=l362 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5920 0 0 {name=MCS29 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5890 0 1 {name=l363 lab=VS}
C {lab_pin.sym} 1540 5920 0 0 {name=l364 lab=VSS}
C {lab_pin.sym} 1580 5920 0 1 {name=l365 lab=VDD}
C {lab_pin.sym} 1580 5950 0 1 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 6180 0 0 {name=MCS30 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 6150 0 1 {name=l367 lab=VS}
C {lab_pin.sym} 220 6180 0 0 {name=l368 lab=VSS}
C {lab_pin.sym} 260 6180 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 260 6210 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 6180 0 0 {name=MCS31 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 6150 0 1 {name=l371 lab=VS}
C {lab_pin.sym} 660 6180 0 0 {name=l372 lab=VSS}
C {lab_pin.sym} 700 6180 0 1 {name=l373 lab=VDD}
C {lab_pin.sym} 700 6210 0 1 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 6180 0 0 {name=MCR l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 6150 0 1 {name=l375 lab=VR}
C {lab_pin.sym} 1100 6180 0 0 {name=l376 lab=VSS}
C {lab_pin.sym} 1140 6180 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 1140 6210 0 1 {name=l378 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 6180 0 0 {name=MKS l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 6150 0 1 {name=l379 lab=VDD}
C {lab_pin.sym} 1540 6180 0 0 {name=l380 lab=kickb}
C {lab_pin.sym} 1580 6180 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 1580 6210 0 1 {name=l382 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 6440 0 0 {name=MKF l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 6410 0 1 {name=l383 lab=K}
C {lab_pin.sym} 220 6440 0 0 {name=l384 lab=VR}
C {lab_pin.sym} 260 6440 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 260 6470 0 1 {name=l386 lab=fd}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 6440 0 0 {name=MFD l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 6410 0 1 {name=l387 lab=fd}
C {lab_pin.sym} 660 6440 0 0 {name=l388 lab=fd}
C {lab_pin.sym} 700 6440 0 1 {name=l389 lab=VSS}
C {lab_pin.sym} 700 6470 0 1 {name=l390 lab=fds}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 6440 0 0 {name=MFDS l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 6410 0 1 {name=l391 lab=fds}
C {lab_pin.sym} 1100 6440 0 0 {name=l392 lab=KICK}
C {lab_pin.sym} 1140 6440 0 1 {name=l393 lab=VSS}
C {lab_pin.sym} 1140 6470 0 1 {name=l394 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 6440 0 0 {name=MKD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 6410 0 1 {name=l395 lab=K}
C {lab_pin.sym} 1540 6440 0 0 {name=l396 lab=kickb}
C {lab_pin.sym} 1580 6440 0 1 {name=l397 lab=VSS}
C {lab_pin.sym} 1580 6470 0 1 {name=l398 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 6700 0 0 {name=MFDD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 6670 0 1 {name=l399 lab=fd}
C {lab_pin.sym} 220 6700 0 0 {name=l400 lab=kickb}
C {lab_pin.sym} 260 6700 0 1 {name=l401 lab=VSS}
C {lab_pin.sym} 260 6730 0 1 {name=l402 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 6700 0 0 {name=MKMD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 6670 0 1 {name=l403 lab=kmid}
C {lab_pin.sym} 660 6700 0 0 {name=l404 lab=kickb}
C {lab_pin.sym} 700 6700 0 1 {name=l405 lab=VSS}
C {lab_pin.sym} 700 6730 0 1 {name=l406 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 6700 0 0 {name=MK1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 6670 0 1 {name=l407 lab=K}
C {lab_pin.sym} 1100 6700 0 0 {name=l408 lab=kickb}
C {lab_pin.sym} 1140 6700 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 1140 6730 0 1 {name=l410 lab=kmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 6700 0 0 {name=MK2 l=0.13u w=9u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 6670 0 1 {name=l411 lab=kmid}
C {lab_pin.sym} 1540 6700 0 0 {name=l412 lab=VS}
C {lab_pin.sym} 1580 6700 0 1 {name=l413 lab=VDD}
C {lab_pin.sym} 1580 6730 0 1 {name=l414 lab=VS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 6960 0 0 {name=MK3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 6930 0 1 {name=l415 lab=VS}
C {lab_pin.sym} 220 6960 0 0 {name=l416 lab=fd}
C {lab_pin.sym} 260 6960 0 1 {name=l417 lab=VSS}
C {lab_pin.sym} 260 6990 0 1 {name=l418 lab=k3s}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 6960 0 0 {name=MK3S l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 6930 0 1 {name=l419 lab=k3s}
C {lab_pin.sym} 660 6960 0 0 {name=l420 lab=KICK}
C {lab_pin.sym} 700 6960 0 1 {name=l421 lab=VSS}
C {lab_pin.sym} 700 6990 0 1 {name=l422 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 6960 0 0 {name=CKB model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 6930 0 1 {name=l423 lab=VR}
C {lab_pin.sym} 1120 6990 0 1 {name=l424 lab=kickb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 6960 0 0 {name=MVR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 6930 0 1 {name=l425 lab=VSS}
C {lab_pin.sym} 1540 6960 0 0 {name=l426 lab=VR}
C {lab_pin.sym} 1580 6960 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 1580 6990 0 1 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 7220 0 0 {name=MRS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 7190 0 1 {name=l429 lab=VR}
C {lab_pin.sym} 220 7220 0 0 {name=l430 lab=rst}
C {lab_pin.sym} 260 7220 0 1 {name=l431 lab=VSS}
C {lab_pin.sym} 260 7250 0 1 {name=l432 lab=rs1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 7220 0 0 {name=MRS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 7190 0 1 {name=l433 lab=rs1}
C {lab_pin.sym} 660 7220 0 0 {name=l434 lab=rst}
C {lab_pin.sym} 700 7220 0 1 {name=l435 lab=VSS}
C {lab_pin.sym} 700 7250 0 1 {name=l436 lab=rs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 7220 0 0 {name=MRS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 7190 0 1 {name=l437 lab=rs2}
C {lab_pin.sym} 1100 7220 0 0 {name=l438 lab=rst}
C {lab_pin.sym} 1140 7220 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 1140 7250 0 1 {name=l440 lab=VS}
