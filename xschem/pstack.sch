v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {36 long PMOS in series, one unit of the bias stack} 40 -240 0 0 0.3 0.3 {}
T {0.15/10 each: no longer than 10 um, where the model stays sane; a 100 um device left a stack node at -6 V} 40 -200 0 0 0.2 0.2 {}
C {iopin.sym} 60 -140 0 0 {name=p1 lab=D}
C {ipin.sym} 60 -120 0 0 {name=p2 lab=G}
C {iopin.sym} 60 -100 0 0 {name=p3 lab=S}
C {ipin.sym} 60 -80 0 0 {name=p4 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M0 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=S}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=G}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=B}
C {lab_pin.sym} 220 130 0 1 {name=l4 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=M1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=G}
C {lab_pin.sym} 380 100 0 1 {name=l7 lab=B}
C {lab_pin.sym} 380 130 0 1 {name=l8 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=M2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 500 100 0 0 {name=l10 lab=G}
C {lab_pin.sym} 540 100 0 1 {name=l11 lab=B}
C {lab_pin.sym} 540 130 0 1 {name=l12 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=M3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l13 lab=n3}
C {lab_pin.sym} 660 100 0 0 {name=l14 lab=G}
C {lab_pin.sym} 700 100 0 1 {name=l15 lab=B}
C {lab_pin.sym} 700 130 0 1 {name=l16 lab=n4}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=M4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l17 lab=n4}
C {lab_pin.sym} 820 100 0 0 {name=l18 lab=G}
C {lab_pin.sym} 860 100 0 1 {name=l19 lab=B}
C {lab_pin.sym} 860 130 0 1 {name=l20 lab=n5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l21 lab=n5}
C {lab_pin.sym} 980 100 0 0 {name=l22 lab=G}
C {lab_pin.sym} 1020 100 0 1 {name=l23 lab=B}
C {lab_pin.sym} 1020 130 0 1 {name=l24 lab=n6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 100 0 0 {name=M6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 70 0 1 {name=l25 lab=n6}
C {lab_pin.sym} 1140 100 0 0 {name=l26 lab=G}
C {lab_pin.sym} 1180 100 0 1 {name=l27 lab=B}
C {lab_pin.sym} 1180 130 0 1 {name=l28 lab=n7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 100 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 70 0 1 {name=l29 lab=n7}
C {lab_pin.sym} 1300 100 0 0 {name=l30 lab=G}
C {lab_pin.sym} 1340 100 0 1 {name=l31 lab=B}
C {lab_pin.sym} 1340 130 0 1 {name=l32 lab=n8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=M8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l33 lab=n8}
C {lab_pin.sym} 1460 100 0 0 {name=l34 lab=G}
C {lab_pin.sym} 1500 100 0 1 {name=l35 lab=B}
C {lab_pin.sym} 1500 130 0 1 {name=l36 lab=n9}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 100 0 0 {name=M9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 70 0 1 {name=l37 lab=n9}
C {lab_pin.sym} 1620 100 0 0 {name=l38 lab=G}
C {lab_pin.sym} 1660 100 0 1 {name=l39 lab=B}
C {lab_pin.sym} 1660 130 0 1 {name=l40 lab=n10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l41 lab=n10}
C {lab_pin.sym} 1780 100 0 0 {name=l42 lab=G}
C {lab_pin.sym} 1820 100 0 1 {name=l43 lab=B}
C {lab_pin.sym} 1820 130 0 1 {name=l44 lab=n11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 100 0 0 {name=M11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 70 0 1 {name=l45 lab=n11}
C {lab_pin.sym} 1940 100 0 0 {name=l46 lab=G}
C {lab_pin.sym} 1980 100 0 1 {name=l47 lab=B}
C {lab_pin.sym} 1980 130 0 1 {name=l48 lab=n12}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l49 lab=n12}
C {lab_pin.sym} 180 300 0 0 {name=l50 lab=G}
C {lab_pin.sym} 220 300 0 1 {name=l51 lab=B}
C {lab_pin.sym} 220 330 0 1 {name=l52 lab=n13}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=M13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l53 lab=n13}
C {lab_pin.sym} 340 300 0 0 {name=l54 lab=G}
C {lab_pin.sym} 380 300 0 1 {name=l55 lab=B}
C {lab_pin.sym} 380 330 0 1 {name=l56 lab=n14}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=M14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l57 lab=n14}
C {lab_pin.sym} 500 300 0 0 {name=l58 lab=G}
C {lab_pin.sym} 540 300 0 1 {name=l59 lab=B}
C {lab_pin.sym} 540 330 0 1 {name=l60 lab=n15}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 300 0 0 {name=M15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l61 lab=n15}
C {lab_pin.sym} 660 300 0 0 {name=l62 lab=G}
C {lab_pin.sym} 700 300 0 1 {name=l63 lab=B}
C {lab_pin.sym} 700 330 0 1 {name=l64 lab=n16}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=M16 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l65 lab=n16}
C {lab_pin.sym} 820 300 0 0 {name=l66 lab=G}
C {lab_pin.sym} 860 300 0 1 {name=l67 lab=B}
C {lab_pin.sym} 860 330 0 1 {name=l68 lab=n17}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M17 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l69 lab=n17}
C {lab_pin.sym} 980 300 0 0 {name=l70 lab=G}
C {lab_pin.sym} 1020 300 0 1 {name=l71 lab=B}
C {lab_pin.sym} 1020 330 0 1 {name=l72 lab=n18}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 300 0 0 {name=M18 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 270 0 1 {name=l73 lab=n18}
C {lab_pin.sym} 1140 300 0 0 {name=l74 lab=G}
C {lab_pin.sym} 1180 300 0 1 {name=l75 lab=B}
C {lab_pin.sym} 1180 330 0 1 {name=l76 lab=n19}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=M19 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 1 {name=l77 lab=n19}
C {lab_pin.sym} 1300 300 0 0 {name=l78 lab=G}
C {lab_pin.sym} 1340 300 0 1 {name=l79 lab=B}
C {lab_pin.sym} 1340 330 0 1 {name=l80 lab=n20}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 300 0 0 {name=M20 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l81 lab=n20}
C {lab_pin.sym} 1460 300 0 0 {name=l82 lab=G}
C {lab_pin.sym} 1500 300 0 1 {name=l83 lab=B}
C {lab_pin.sym} 1500 330 0 1 {name=l84 lab=n21}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 300 0 0 {name=M21 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 270 0 1 {name=l85 lab=n21}
C {lab_pin.sym} 1620 300 0 0 {name=l86 lab=G}
C {lab_pin.sym} 1660 300 0 1 {name=l87 lab=B}
C {lab_pin.sym} 1660 330 0 1 {name=l88 lab=n22}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M22 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l89 lab=n22}
C {lab_pin.sym} 1780 300 0 0 {name=l90 lab=G}
C {lab_pin.sym} 1820 300 0 1 {name=l91 lab=B}
C {lab_pin.sym} 1820 330 0 1 {name=l92 lab=n23}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 300 0 0 {name=M23 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 270 0 1 {name=l93 lab=n23}
C {lab_pin.sym} 1940 300 0 0 {name=l94 lab=G}
C {lab_pin.sym} 1980 300 0 1 {name=l95 lab=B}
C {lab_pin.sym} 1980 330 0 1 {name=l96 lab=n24}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M24 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l97 lab=n24}
C {lab_pin.sym} 180 500 0 0 {name=l98 lab=G}
C {lab_pin.sym} 220 500 0 1 {name=l99 lab=B}
C {lab_pin.sym} 220 530 0 1 {name=l100 lab=n25}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 500 0 0 {name=M25 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l101 lab=n25}
C {lab_pin.sym} 340 500 0 0 {name=l102 lab=G}
C {lab_pin.sym} 380 500 0 1 {name=l103 lab=B}
C {lab_pin.sym} 380 530 0 1 {name=l104 lab=n26}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=M26 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l105 lab=n26}
C {lab_pin.sym} 500 500 0 0 {name=l106 lab=G}
C {lab_pin.sym} 540 500 0 1 {name=l107 lab=B}
C {lab_pin.sym} 540 530 0 1 {name=l108 lab=n27}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 500 0 0 {name=M27 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l109 lab=n27}
C {lab_pin.sym} 660 500 0 0 {name=l110 lab=G}
C {lab_pin.sym} 700 500 0 1 {name=l111 lab=B}
C {lab_pin.sym} 700 530 0 1 {name=l112 lab=n28}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 500 0 0 {name=M28 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l113 lab=n28}
C {lab_pin.sym} 820 500 0 0 {name=l114 lab=G}
C {lab_pin.sym} 860 500 0 1 {name=l115 lab=B}
C {lab_pin.sym} 860 530 0 1 {name=l116 lab=n29}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M29 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l117 lab=n29}
C {lab_pin.sym} 980 500 0 0 {name=l118 lab=G}
C {lab_pin.sym} 1020 500 0 1 {name=l119 lab=B}
C {lab_pin.sym} 1020 530 0 1 {name=l120 lab=n30}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 500 0 0 {name=M30 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 470 0 1 {name=l121 lab=n30}
C {lab_pin.sym} 1140 500 0 0 {name=l122 lab=G}
C {lab_pin.sym} 1180 500 0 1 {name=l123 lab=B}
C {lab_pin.sym} 1180 530 0 1 {name=l124 lab=n31}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 500 0 0 {name=M31 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 470 0 1 {name=l125 lab=n31}
C {lab_pin.sym} 1300 500 0 0 {name=l126 lab=G}
C {lab_pin.sym} 1340 500 0 1 {name=l127 lab=B}
C {lab_pin.sym} 1340 530 0 1 {name=l128 lab=n32}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 500 0 0 {name=M32 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 470 0 1 {name=l129 lab=n32}
C {lab_pin.sym} 1460 500 0 0 {name=l130 lab=G}
C {lab_pin.sym} 1500 500 0 1 {name=l131 lab=B}
C {lab_pin.sym} 1500 530 0 1 {name=l132 lab=n33}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 500 0 0 {name=M33 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 470 0 1 {name=l133 lab=n33}
C {lab_pin.sym} 1620 500 0 0 {name=l134 lab=G}
C {lab_pin.sym} 1660 500 0 1 {name=l135 lab=B}
C {lab_pin.sym} 1660 530 0 1 {name=l136 lab=n34}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=M34 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l137 lab=n34}
C {lab_pin.sym} 1780 500 0 0 {name=l138 lab=G}
C {lab_pin.sym} 1820 500 0 1 {name=l139 lab=B}
C {lab_pin.sym} 1820 530 0 1 {name=l140 lab=n35}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 500 0 0 {name=M35 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 470 0 1 {name=l141 lab=n35}
C {lab_pin.sym} 1940 500 0 0 {name=l142 lab=G}
C {lab_pin.sym} 1980 500 0 1 {name=l143 lab=B}
C {lab_pin.sym} 1980 530 0 1 {name=l144 lab=D}
