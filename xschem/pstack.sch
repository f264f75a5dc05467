v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ten long PMOS in series, one unit of the bias stack} 40 -240 0 0 0.3 0.3 {}
T {0.15/10 each: the model stays within its length range, and ten give the 100 um of one old unit} 40 -200 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1660 130 0 1 {name=l40 lab=D}
