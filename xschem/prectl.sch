v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge gate: precharge waits for the replica wordline to fall} 40 -220 0 0 0.3 0.3 {}
T {input inverter} 140 -110 0 0 0.25 0.25 {}
T {MPI2: 0.3/0.13,
minimum} 310 20 0 0 0.2 0.2 {}
T {MNI2: 0.15/0.13,
minimum} 310 250 0 0 0.2 0.2 {}
T {replica wordline NAND, trips low on WLD} 500 -110 0 0 0.25 0.25 {}
T {MPW2: 0.3/0.13,
x high in writes} 620 -50 0 0 0.2 0.2 {}
T {MPW1: 0.15/0.5, weak and long,
trips near 25% of VDD} 870 20 0 0 0.2 0.2 {}
T {MNW1: 2/0.13,
wide, low trip on WLD} 870 175 0 0 0.2 0.2 {}
T {MNW2: 2/0.13,
as wide as MNW1} 870 310 0 0 0.2 0.2 {}
T {CWLD: 26.6 fF, wordline wire of
16 drawn cells, 1.66 fF each} 330 350 0 0 0.2 0.2 {}
T {input inverter} 1240 -110 0 0 0.25 0.25 {}
T {MPI1: 0.3/0.13,
minimum} 1410 20 0 0 0.2 0.2 {}
T {MNI1: 0.15/0.13,
minimum} 1410 250 0 0 0.2 0.2 {}
T {PRE_N or WLD in a read} 1660 -110 0 0 0.25 0.25 {}
T {MPG1, MPG2: 0.5/0.13,
NAND pull-up} 1970 20 0 0 0.2 0.2 {}
T {MNG1, MNG2: 0.6/0.13,
NAND pull-down} 1970 240 0 0 0.2 0.2 {}
T {buffer to 16 colio precharge gates} 2200 -110 0 0 0.25 0.25 {}
T {MPB1: 1/0.13,
taper 3} 2410 20 0 0 0.2 0.2 {}
T {MNB1: 0.5/0.13,
taper 3} 2410 250 0 0 0.2 0.2 {}
T {MPB2: 3/0.13,
16 gates and 60 um of wire} 2730 20 0 0 0.2 0.2 {}
T {MNB2: 1.5/0.13,
16 gates and 60 um of wire} 2730 250 0 0 0.2 0.2 {}
T {CPRE: 30 fF, precharge
line across 16 columns} 2880 340 0 0 0.2 0.2 {}
T {load that makes the
replica row a real row} 3240 -130 0 0 0.25 0.25 {}
T {MPL: 0.6/0.13, a row source
driver's SEL_N input} 3470 20 0 0 0.2 0.2 {}
T {MNL: 0.3/0.13, a row source
driver's SEL_N input} 3470 250 0 0 0.2 0.2 {}
N 40 0 3380 0 {lab=VDD}
N 40 480 3380 480 {lab=VSS}
N 220 50 220 0 {lab=VDD}
N 220 80 230 80 {lab=VDD}
N 230 80 230 50 {lab=VDD}
N 230 50 220 50 {lab=VDD}
N 220 250 220 480 {lab=VSS}
N 220 220 230 220 {lab=VSS}
N 230 220 230 250 {lab=VSS}
N 230 250 220 250 {lab=VSS}
N 180 80 160 80 {lab=WR}
N 160 80 160 220 {lab=WR}
N 160 220 180 220 {lab=WR}
N 220 110 220 190 {lab=wrb}
N 60 150 160 150 {lab=WR}
N 620 50 620 0 {lab=VDD}
N 620 80 630 80 {lab=VDD}
N 630 80 630 50 {lab=VDD}
N 630 50 620 50 {lab=VDD}
N 780 50 780 0 {lab=VDD}
N 780 80 790 80 {lab=VDD}
N 790 80 790 50 {lab=VDD}
N 790 50 780 50 {lab=VDD}
N 780 350 780 480 {lab=VSS}
N 780 320 790 320 {lab=VSS}
N 790 320 790 350 {lab=VSS}
N 790 350 780 350 {lab=VSS}
N 780 220 790 220 {lab=VSS}
N 790 220 790 320 {lab=VSS}
N 620 110 620 150 {lab=x}
N 620 150 780 150 {lab=x}
N 780 110 780 190 {lab=x}
N 780 250 780 290 {lab=nw}
N 740 80 720 80 {lab=WLD}
N 720 80 720 220 {lab=WLD}
N 580 80 560 80 {lab=wrb}
N 560 80 560 320 {lab=wrb}
N 560 320 740 320 {lab=wrb}
N 220 150 560 150 {lab=wrb}
N 60 420 500 420 {lab=WLD}
N 500 420 500 220 {lab=WLD}
N 500 220 740 220 {lab=WLD}
N 1320 50 1320 0 {lab=VDD}
N 1320 80 1330 80 {lab=VDD}
N 1330 80 1330 50 {lab=VDD}
N 1330 50 1320 50 {lab=VDD}
N 1320 250 1320 480 {lab=VSS}
N 1320 220 1330 220 {lab=VSS}
N 1330 220 1330 250 {lab=VSS}
N 1330 250 1320 250 {lab=VSS}
N 1280 80 1260 80 {lab=PRE_N}
N 1260 80 1260 220 {lab=PRE_N}
N 1260 220 1280 220 {lab=PRE_N}
N 1320 110 1320 190 {lab=pn}
N 1180 150 1260 150 {lab=PRE_N}
N 1720 50 1720 0 {lab=VDD}
N 1720 80 1730 80 {lab=VDD}
N 1730 80 1730 50 {lab=VDD}
N 1730 50 1720 50 {lab=VDD}
N 1880 50 1880 0 {lab=VDD}
N 1880 80 1890 80 {lab=VDD}
N 1890 80 1890 50 {lab=VDD}
N 1890 50 1880 50 {lab=VDD}
N 1880 350 1880 480 {lab=VSS}
N 1880 320 1890 320 {lab=VSS}
N 1890 320 1890 350 {lab=VSS}
N 1890 350 1880 350 {lab=VSS}
N 1880 220 1890 220 {lab=VSS}
N 1890 220 1890 320 {lab=VSS}
N 1720 110 1720 150 {lab=g}
N 1720 150 1880 150 {lab=g}
N 1880 110 1880 190 {lab=g}
N 1880 250 1880 290 {lab=ng}
N 1840 80 1820 80 {lab=pn}
N 1820 80 1820 220 {lab=pn}
N 1680 80 1660 80 {lab=x}
N 1660 80 1660 320 {lab=x}
N 1660 320 1840 320 {lab=x}
N 780 150 1020 150 {lab=x}
N 1020 150 1020 420 {lab=x}
N 1020 420 1660 420 {lab=x}
N 1660 420 1660 320 {lab=x}
N 1320 150 1440 150 {lab=pn}
N 1440 150 1440 220 {lab=pn}
N 1440 220 1840 220 {lab=pn}
N 2320 50 2320 0 {lab=VDD}
N 2320 80 2330 80 {lab=VDD}
N 2330 80 2330 50 {lab=VDD}
N 2330 50 2320 50 {lab=VDD}
N 2320 250 2320 480 {lab=VSS}
N 2320 220 2330 220 {lab=VSS}
N 2330 220 2330 250 {lab=VSS}
N 2330 250 2320 250 {lab=VSS}
N 2280 80 2260 80 {lab=g}
N 2260 80 2260 220 {lab=g}
N 2260 220 2280 220 {lab=g}
N 2320 110 2320 190 {lab=gb}
N 1880 150 2260 150 {lab=g}
N 2640 50 2640 0 {lab=VDD}
N 2640 80 2650 80 {lab=VDD}
N 2650 80 2650 50 {lab=VDD}
N 2650 50 2640 50 {lab=VDD}
N 2640 250 2640 480 {lab=VSS}
N 2640 220 2650 220 {lab=VSS}
N 2650 220 2650 250 {lab=VSS}
N 2650 250 2640 250 {lab=VSS}
N 2600 80 2580 80 {lab=gb}
N 2580 80 2580 220 {lab=gb}
N 2580 220 2600 220 {lab=gb}
N 2640 110 2640 190 {lab=PREC_N}
N 2320 150 2580 150 {lab=gb}
N 2640 150 2940 150 {lab=PREC_N}
N 2860 210 2860 480 {lab=VSS}
N 3380 50 3380 0 {lab=VDD}
N 3380 80 3390 80 {lab=VDD}
N 3390 80 3390 50 {lab=VDD}
N 3390 50 3380 50 {lab=VDD}
N 3380 250 3380 480 {lab=VSS}
N 3380 220 3390 220 {lab=VSS}
N 3390 220 3390 250 {lab=VSS}
N 3390 250 3380 250 {lab=VSS}
N 3340 80 3320 80 {lab=SELD}
N 3320 80 3320 220 {lab=SELD}
N 3320 220 3340 220 {lab=SELD}
N 3380 110 3380 190 {lab=seldl}
N 3240 150 3320 150 {lab=SELD}
N 3380 150 3440 150 {lab=seldl}
C {ipin.sym} 1180 150 0 0 {name=p1 lab=PRE_N}
C {ipin.sym} 60 150 0 0 {name=p2 lab=WR}
C {ipin.sym} 60 420 0 0 {name=p3 lab=WLD}
C {ipin.sym} 3240 150 0 0 {name=p4 lab=SELD}
C {opin.sym} 2940 150 0 0 {name=p5 lab=PREC_N}
C {iopin.sym} 40 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} 40 480 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 80 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 80 0 0 {name=MPW1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 80 0 0 {name=MPW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 220 0 0 {name=MNW1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 320 0 0 {name=MNW2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 80 0 0 {name=MPG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 80 0 0 {name=MPG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 220 0 0 {name=MNG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 320 0 0 {name=MNG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 80 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 220 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 80 0 0 {name=MPB2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 220 0 0 {name=MNB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 80 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 220 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 450 0 0 {name=CWLD model=cparasitic C=26.6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2860 180 0 0 {name=CPRE model=cparasitic C=30f spiceprefix=X}
C {lab_wire.sym} 780 270 0 0 {name=l1 lab=nw}
C {lab_wire.sym} 340 150 0 0 {name=l2 lab=wrb}
C {lab_wire.sym} 1880 270 0 0 {name=l3 lab=ng}
C {lab_wire.sym} 940 150 0 0 {name=l4 lab=x}
C {lab_wire.sym} 1390 150 0 0 {name=l5 lab=pn}
C {lab_wire.sym} 2060 150 0 0 {name=l6 lab=g}
C {lab_wire.sym} 2460 150 0 0 {name=l7 lab=gb}
C {lab_wire.sym} 3440 150 0 0 {name=l8 lab=seldl}
