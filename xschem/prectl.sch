v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge gate: precharge waits for the replica wordline to fall} 40 -240 0 0 0.3 0.3 {}
C {ipin.sym} 60 -220 0 0 {name=p1 lab=PRE_N}
C {ipin.sym} 60 -200 0 0 {name=p2 lab=WR}
C {ipin.sym} 60 -180 0 0 {name=p3 lab=WLD}
C {ipin.sym} 60 -160 0 0 {name=p4 lab=SELD}
C {opin.sym} 60 -140 0 0 {name=p5 lab=PREC_N}
C {iopin.sym} 60 -120 0 0 {name=p6 lab=VDD}
C {iopin.sym} 60 -100 0 0 {name=p7 lab=VSS}
T {input inverters} 40 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 260 200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 230 0 1 {name=l4 lab=pn}
T {minimum} 300 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l5 lab=pn}
C {lab_pin.sym} 660 200 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 700 200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 700 230 0 1 {name=l8 lab=VSS}
T {minimum} 740 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l10 lab=WR}
C {lab_pin.sym} 1140 200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1140 230 0 1 {name=l12 lab=wrb}
T {minimum} 1180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l13 lab=wrb}
C {lab_pin.sym} 1540 200 0 0 {name=l14 lab=WR}
C {lab_pin.sym} 1580 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 230 0 1 {name=l16 lab=VSS}
T {minimum} 1620 140 0 0 0.15 0.15 {}
T {replica wordline NAND, trips low on WLD} 40 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 360 0 0 {name=MPW1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 360 0 0 {name=l18 lab=WLD}
C {lab_pin.sym} 260 360 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 260 390 0 1 {name=l20 lab=x}
T {weak and long, trips near 25% of VDD} 300 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 360 0 0 {name=MPW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 660 360 0 0 {name=l22 lab=wrb}
C {lab_pin.sym} 700 360 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 700 390 0 1 {name=l24 lab=x}
T {x high in writes} 740 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 360 0 0 {name=MNW1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 330 0 1 {name=l25 lab=x}
C {lab_pin.sym} 1100 360 0 0 {name=l26 lab=WLD}
C {lab_pin.sym} 1140 360 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1140 390 0 1 {name=l28 lab=nw}
T {wide, low trip on WLD} 1180 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=MNW2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l29 lab=nw}
C {lab_pin.sym} 1540 360 0 0 {name=l30 lab=wrb}
C {lab_pin.sym} 1580 360 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 390 0 1 {name=l32 lab=VSS}
T {as wide as MNW1} 1620 300 0 0 0.15 0.15 {}
T {PRE_N or WLD in a read} 40 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 520 0 0 {name=MPG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 490 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 220 520 0 0 {name=l34 lab=pn}
C {lab_pin.sym} 260 520 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 260 550 0 1 {name=l36 lab=g}
T {NAND pull-up} 300 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 520 0 0 {name=MPG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 660 520 0 0 {name=l38 lab=x}
C {lab_pin.sym} 700 520 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 700 550 0 1 {name=l40 lab=g}
T {NAND pull-up} 740 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 520 0 0 {name=MNG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 490 0 1 {name=l41 lab=g}
C {lab_pin.sym} 1100 520 0 0 {name=l42 lab=pn}
C {lab_pin.sym} 1140 520 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1140 550 0 1 {name=l44 lab=ng}
T {NAND pull-down} 1180 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MNG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l45 lab=ng}
C {lab_pin.sym} 1540 520 0 0 {name=l46 lab=x}
C {lab_pin.sym} 1580 520 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 550 0 1 {name=l48 lab=VSS}
T {NAND pull-down} 1620 460 0 0 0.15 0.15 {}
T {buffer to 16 colio precharge gates} 40 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 680 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 650 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 220 680 0 0 {name=l50 lab=g}
C {lab_pin.sym} 260 680 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 260 710 0 1 {name=l52 lab=gb}
T {taper 3} 300 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 680 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 650 0 1 {name=l53 lab=gb}
C {lab_pin.sym} 660 680 0 0 {name=l54 lab=g}
C {lab_pin.sym} 700 680 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 700 710 0 1 {name=l56 lab=VSS}
T {taper 3} 740 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 680 0 0 {name=MPB2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 650 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1100 680 0 0 {name=l58 lab=gb}
C {lab_pin.sym} 1140 680 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1140 710 0 1 {name=l60 lab=PREC_N}
T {16 gates and 60 um of wire} 1180 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 680 0 0 {name=MNB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 650 0 1 {name=l61 lab=PREC_N}
C {lab_pin.sym} 1540 680 0 0 {name=l62 lab=gb}
C {lab_pin.sym} 1580 680 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 710 0 1 {name=l64 lab=VSS}
T {16 gates and 60 um of wire} 1620 620 0 0 0.15 0.15 {}
T {loads that make the replica row a real row} 40 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 840 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 810 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 220 840 0 0 {name=l66 lab=SELD}
C {lab_pin.sym} 260 840 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 260 870 0 1 {name=l68 lab=seldl}
T {a row source driver's SEL_N input} 300 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 840 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 810 0 1 {name=l69 lab=seldl}
C {lab_pin.sym} 660 840 0 0 {name=l70 lab=SELD}
C {lab_pin.sym} 700 840 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 700 870 0 1 {name=l72 lab=VSS}
T {a row source driver's SEL_N input} 740 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1120 840 0 0 {name=CWLD model=cparasitic C=26.6f spiceprefix=X}
C {lab_pin.sym} 1120 810 0 1 {name=l73 lab=WLD}
C {lab_pin.sym} 1120 870 0 1 {name=l74 lab=VSS}
T {wordline wire of 16 drawn cells, 1.66 fF each} 1180 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 840 0 0 {name=CPRE model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1560 810 0 1 {name=l75 lab=PREC_N}
C {lab_pin.sym} 1560 870 0 1 {name=l76 lab=VSS}
T {precharge line across 16 columns} 1620 780 0 0 0.15 0.15 {}
