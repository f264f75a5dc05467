v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write phase gates: WPH to the four rows of the addressed group} 40 -240 0 0 0.3 0.3 {}
T {group 0, rows 0 to 3} 1060 -150 0 0 0.25 0.25 {}
T {MPN0A, MPN0B: 0.4/0.13, NAND2
pull-up, one on is enough} 1410 20 0 0 0.2 0.2 {}
T {MNN0A, MNN0B: 0.6/0.13, two in
series, WPH at the bottom} 1410 370 0 0 0.2 0.2 {}
T {MPT0: 0.15/0.13, holds the
stack node high while WPH is low,
else it floats at cold} 1400 190 0 0 0.2 0.2 {}
T {MPO0: 2.4/0.2, 4 source drivers
and 8 fF, L=0.2 as the delay
lines' output stages} 1750 15 0 0 0.2 0.2 {}
T {MNO0: 0.9/0.13, 4 source
drivers and 8 fF} 1750 250 0 0 0.2 0.2 {}
T {CW0: 8 fF, wire
along 4 rows} 1750 320 0 0 0.2 0.2 {}
T {group 1, rows 4 to 7} 1960 -150 0 0 0.25 0.25 {}
T {MPN1A, MPN1B: 0.4/0.13, NAND2
pull-up, one on is enough} 2310 20 0 0 0.2 0.2 {}
T {MNN1A, MNN1B: 0.6/0.13, two in
series, WPH at the bottom} 2310 370 0 0 0.2 0.2 {}
T {MPT1: 0.15/0.13, holds the
stack node high while WPH is low,
else it floats at cold} 2300 190 0 0 0.2 0.2 {}
T {MPO1: 2.4/0.2, 4 source drivers
and 8 fF, L=0.2 as the delay
lines' output stages} 2650 15 0 0 0.2 0.2 {}
T {MNO1: 0.9/0.13, 4 source
drivers and 8 fF} 2650 250 0 0 0.2 0.2 {}
T {CW1: 8 fF, wire
along 4 rows} 2650 320 0 0 0.2 0.2 {}
T {group 2, rows 8 to 11} 2860 -150 0 0 0.25 0.25 {}
T {MPN2A, MPN2B: 0.4/0.13, NAND2
pull-up, one on is enough} 3210 20 0 0 0.2 0.2 {}
T {MNN2A, MNN2B: 0.6/0.13, two in
series, WPH at the bottom} 3210 370 0 0 0.2 0.2 {}
T {MPT2: 0.15/0.13, holds the
stack node high while WPH is low,
else it floats at cold} 3200 190 0 0 0.2 0.2 {}
T {MPO2: 2.4/0.2, 4 source drivers
and 8 fF, L=0.2 as the delay
lines' output stages} 3550 15 0 0 0.2 0.2 {}
T {MNO2: 0.9/0.13, 4 source
drivers and 8 fF} 3550 250 0 0 0.2 0.2 {}
T {CW2: 8 fF, wire
along 4 rows} 3550 320 0 0 0.2 0.2 {}
T {group 3, rows 12 to 15} 3760 -150 0 0 0.25 0.25 {}
T {MPN3A, MPN3B: 0.4/0.13, NAND2
pull-up, one on is enough} 4110 20 0 0 0.2 0.2 {}
T {MNN3A, MNN3B: 0.6/0.13, two in
series, WPH at the bottom} 4110 370 0 0 0.2 0.2 {}
T {MPT3: 0.15/0.13, holds the
stack node high while WPH is low,
else it floats at cold} 4100 190 0 0 0.2 0.2 {}
T {MPO3: 2.4/0.2, 4 source drivers
and 8 fF, L=0.2 as the delay
lines' output stages} 4450 15 0 0 0.2 0.2 {}
T {MNO3: 0.9/0.13, 4 source
drivers and 8 fF} 4450 250 0 0 0.2 0.2 {}
T {CW3: 8 fF, wire
along 4 rows} 4450 320 0 0 0.2 0.2 {}
N 40 0 4360 0 {lab=VDD}
N 40 560 4430 560 {lab=VSS}
N 60 490 3800 490 {lab=WPH}
N 1160 50 1160 0 {lab=VDD}
N 1160 80 1170 80 {lab=VDD}
N 1170 80 1170 50 {lab=VDD}
N 1170 50 1160 50 {lab=VDD}
N 1320 50 1320 0 {lab=VDD}
N 1320 80 1330 80 {lab=VDD}
N 1330 80 1330 50 {lab=VDD}
N 1330 50 1320 50 {lab=VDD}
N 1320 350 1320 560 {lab=VSS}
N 1320 320 1330 320 {lab=VSS}
N 1330 320 1330 350 {lab=VSS}
N 1330 350 1320 350 {lab=VSS}
N 1320 220 1330 220 {lab=VSS}
N 1330 220 1330 320 {lab=VSS}
N 1160 110 1160 150 {lab=G0_N}
N 1160 150 1320 150 {lab=G0_N}
N 1320 110 1320 190 {lab=G0_N}
N 1320 250 1320 290 {lab=nand0_1}
N 1280 80 1260 80 {lab=PB0}
N 1260 80 1260 220 {lab=PB0}
N 1120 80 1100 80 {lab=WPH}
N 1100 80 1100 320 {lab=WPH}
N 1100 320 1280 320 {lab=WPH}
N 1100 320 1100 490 {lab=WPH}
N 1060 430 1060 220 {lab=PB0}
N 1060 220 1280 220 {lab=PB0}
N 1660 50 1660 0 {lab=VDD}
N 1660 80 1670 80 {lab=VDD}
N 1670 80 1670 50 {lab=VDD}
N 1670 50 1660 50 {lab=VDD}
N 1660 250 1660 560 {lab=VSS}
N 1660 220 1670 220 {lab=VSS}
N 1670 220 1670 250 {lab=VSS}
N 1670 250 1660 250 {lab=VSS}
N 1620 80 1600 80 {lab=G0_N}
N 1600 80 1600 220 {lab=G0_N}
N 1600 220 1620 220 {lab=G0_N}
N 1660 110 1660 190 {lab=WPH0}
N 1320 150 1600 150 {lab=G0_N}
N 1660 150 1840 150 {lab=WPH0}
N 1730 210 1730 560 {lab=VSS}
N 1480 240 1480 200 {lab=VDD}
N 1480 270 1490 270 {lab=VDD}
N 1490 270 1490 240 {lab=VDD}
N 1490 240 1480 240 {lab=VDD}
N 1480 300 1480 330 {lab=nand0_1}
N 1440 270 1420 270 {lab=WPH}
N 2060 50 2060 0 {lab=VDD}
N 2060 80 2070 80 {lab=VDD}
N 2070 80 2070 50 {lab=VDD}
N 2070 50 2060 50 {lab=VDD}
N 2220 50 2220 0 {lab=VDD}
N 2220 80 2230 80 {lab=VDD}
N 2230 80 2230 50 {lab=VDD}
N 2230 50 2220 50 {lab=VDD}
N 2220 350 2220 560 {lab=VSS}
N 2220 320 2230 320 {lab=VSS}
N 2230 320 2230 350 {lab=VSS}
N 2230 350 2220 350 {lab=VSS}
N 2220 220 2230 220 {lab=VSS}
N 2230 220 2230 320 {lab=VSS}
N 2060 110 2060 150 {lab=G1_N}
N 2060 150 2220 150 {lab=G1_N}
N 2220 110 2220 190 {lab=G1_N}
N 2220 250 2220 290 {lab=nand1_1}
N 2180 80 2160 80 {lab=PB1}
N 2160 80 2160 220 {lab=PB1}
N 2020 80 2000 80 {lab=WPH}
N 2000 80 2000 320 {lab=WPH}
N 2000 320 2180 320 {lab=WPH}
N 2000 320 2000 490 {lab=WPH}
N 1960 430 1960 220 {lab=PB1}
N 1960 220 2180 220 {lab=PB1}
N 2560 50 2560 0 {lab=VDD}
N 2560 80 2570 80 {lab=VDD}
N 2570 80 2570 50 {lab=VDD}
N 2570 50 2560 50 {lab=VDD}
N 2560 250 2560 560 {lab=VSS}
N 2560 220 2570 220 {lab=VSS}
N 2570 220 2570 250 {lab=VSS}
N 2570 250 2560 250 {lab=VSS}
N 2520 80 2500 80 {lab=G1_N}
N 2500 80 2500 220 {lab=G1_N}
N 2500 220 2520 220 {lab=G1_N}
N 2560 110 2560 190 {lab=WPH1}
N 2220 150 2500 150 {lab=G1_N}
N 2560 150 2740 150 {lab=WPH1}
N 2630 210 2630 560 {lab=VSS}
N 2380 240 2380 200 {lab=VDD}
N 2380 270 2390 270 {lab=VDD}
N 2390 270 2390 240 {lab=VDD}
N 2390 240 2380 240 {lab=VDD}
N 2380 300 2380 330 {lab=nand1_1}
N 2340 270 2320 270 {lab=WPH}
N 2960 50 2960 0 {lab=VDD}
N 2960 80 2970 80 {lab=VDD}
N 2970 80 2970 50 {lab=VDD}
N 2970 50 2960 50 {lab=VDD}
N 3120 50 3120 0 {lab=VDD}
N 3120 80 3130 80 {lab=VDD}
N 3130 80 3130 50 {lab=VDD}
N 3130 50 3120 50 {lab=VDD}
N 3120 350 3120 560 {lab=VSS}
N 3120 320 3130 320 {lab=VSS}
N 3130 320 3130 350 {lab=VSS}
N 3130 350 3120 350 {lab=VSS}
N 3120 220 3130 220 {lab=VSS}
N 3130 220 3130 320 {lab=VSS}
N 2960 110 2960 150 {lab=G2_N}
N 2960 150 3120 150 {lab=G2_N}
N 3120 110 3120 190 {lab=G2_N}
N 3120 250 3120 290 {lab=nand2_1}
N 3080 80 3060 80 {lab=PB2}
N 3060 80 3060 220 {lab=PB2}
N 2920 80 2900 80 {lab=WPH}
N 2900 80 2900 320 {lab=WPH}
N 2900 320 3080 320 {lab=WPH}
N 2900 320 2900 490 {lab=WPH}
N 2860 430 2860 220 {lab=PB2}
N 2860 220 3080 220 {lab=PB2}
N 3460 50 3460 0 {lab=VDD}
N 3460 80 3470 80 {lab=VDD}
N 3470 80 3470 50 {lab=VDD}
N 3470 50 3460 50 {lab=VDD}
N 3460 250 3460 560 {lab=VSS}
N 3460 220 3470 220 {lab=VSS}
N 3470 220 3470 250 {lab=VSS}
N 3470 250 3460 250 {lab=VSS}
N 3420 80 3400 80 {lab=G2_N}
N 3400 80 3400 220 {lab=G2_N}
N 3400 220 3420 220 {lab=G2_N}
N 3460 110 3460 190 {lab=WPH2}
N 3120 150 3400 150 {lab=G2_N}
N 3460 150 3640 150 {lab=WPH2}
N 3530 210 3530 560 {lab=VSS}
N 3280 240 3280 200 {lab=VDD}
N 3280 270 3290 270 {lab=VDD}
N 3290 270 3290 240 {lab=VDD}
N 3290 240 3280 240 {lab=VDD}
N 3280 300 3280 330 {lab=nand2_1}
N 3240 270 3220 270 {lab=WPH}
N 3860 50 3860 0 {lab=VDD}
N 3860 80 3870 80 {lab=VDD}
N 3870 80 3870 50 {lab=VDD}
N 3870 50 3860 50 {lab=VDD}
N 4020 50 4020 0 {lab=VDD}
N 4020 80 4030 80 {lab=VDD}
N 4030 80 4030 50 {lab=VDD}
N 4030 50 4020 50 {lab=VDD}
N 4020 350 4020 560 {lab=VSS}
N 4020 320 4030 320 {lab=VSS}
N 4030 320 4030 350 {lab=VSS}
N 4030 350 4020 350 {lab=VSS}
N 4020 220 4030 220 {lab=VSS}
N 4030 220 4030 320 {lab=VSS}
N 3860 110 3860 150 {lab=G3_N}
N 3860 150 4020 150 {lab=G3_N}
N 4020 110 4020 190 {lab=G3_N}
N 4020 250 4020 290 {lab=nand3_1}
N 3980 80 3960 80 {lab=PB3}
N 3960 80 3960 220 {lab=PB3}
N 3820 80 3800 80 {lab=WPH}
N 3800 80 3800 320 {lab=WPH}
N 3800 320 3980 320 {lab=WPH}
N 3800 320 3800 490 {lab=WPH}
N 3760 430 3760 220 {lab=PB3}
N 3760 220 3980 220 {lab=PB3}
N 4360 50 4360 0 {lab=VDD}
N 4360 80 4370 80 {lab=VDD}
N 4370 80 4370 50 {lab=VDD}
N 4370 50 4360 50 {lab=VDD}
N 4360 250 4360 560 {lab=VSS}
N 4360 220 4370 220 {lab=VSS}
N 4370 220 4370 250 {lab=VSS}
N 4370 250 4360 250 {lab=VSS}
N 4320 80 4300 80 {lab=G3_N}
N 4300 80 4300 220 {lab=G3_N}
N 4300 220 4320 220 {lab=G3_N}
N 4360 110 4360 190 {lab=WPH3}
N 4020 150 4300 150 {lab=G3_N}
N 4360 150 4540 150 {lab=WPH3}
N 4430 210 4430 560 {lab=VSS}
N 4180 240 4180 200 {lab=VDD}
N 4180 270 4190 270 {lab=VDD}
N 4190 270 4190 240 {lab=VDD}
N 4190 240 4180 240 {lab=VDD}
N 4180 300 4180 330 {lab=nand3_1}
N 4140 270 4120 270 {lab=WPH}
C {ipin.sym} 60 490 0 0 {name=p1 lab=WPH}
C {ipin.sym} 1060 430 0 0 {name=p2 lab=PB0}
C {ipin.sym} 1960 430 0 0 {name=p3 lab=PB1}
C {ipin.sym} 2860 430 0 0 {name=p4 lab=PB2}
C {ipin.sym} 3760 430 0 0 {name=p5 lab=PB3}
C {opin.sym} 1840 150 0 0 {name=p6 lab=WPH0}
C {opin.sym} 2740 150 0 0 {name=p7 lab=WPH1}
C {opin.sym} 3640 150 0 0 {name=p8 lab=WPH2}
C {opin.sym} 4540 150 0 0 {name=p9 lab=WPH3}
C {iopin.sym} 40 0 0 1 {name=p10 lab=VDD}
C {iopin.sym} 40 560 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 80 0 0 {name=MPN0A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 80 0 0 {name=MPN0B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MNN0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=MNN0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 270 0 0 {name=MPT0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 80 0 0 {name=MPO0 l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 220 0 0 {name=MNO0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1730 180 0 0 {name=CW0 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 0 0 {name=MPN1A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 80 0 0 {name=MPN1B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 220 0 0 {name=MNN1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 320 0 0 {name=MNN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 270 0 0 {name=MPT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 80 0 0 {name=MPO1 l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 220 0 0 {name=MNO1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2630 180 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 80 0 0 {name=MPN2A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 80 0 0 {name=MPN2B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 220 0 0 {name=MNN2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 320 0 0 {name=MNN2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 270 0 0 {name=MPT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 80 0 0 {name=MPO2 l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 220 0 0 {name=MNO2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3530 180 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 80 0 0 {name=MPN3A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 80 0 0 {name=MPN3B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 220 0 0 {name=MNN3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 320 0 0 {name=MNN3B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 270 0 0 {name=MPT3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 80 0 0 {name=MPO3 l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 220 0 0 {name=MNO3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4430 180 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_wire.sym} 1320 270 0 0 {name=l1 lab=nand0_1}
C {lab_wire.sym} 1380 150 0 0 {name=l2 lab=G0_N}
C {lab_wire.sym} 1480 330 0 0 {name=l3 lab=nand0_1}
C {lab_wire.sym} 1480 200 0 0 {name=l4 lab=VDD}
C {lab_wire.sym} 1420 270 0 0 {name=l5 lab=WPH}
C {lab_wire.sym} 2220 270 0 0 {name=l6 lab=nand1_1}
C {lab_wire.sym} 2280 150 0 0 {name=l7 lab=G1_N}
C {lab_wire.sym} 2380 330 0 0 {name=l8 lab=nand1_1}
C {lab_wire.sym} 2380 200 0 0 {name=l9 lab=VDD}
C {lab_wire.sym} 2320 270 0 0 {name=l10 lab=WPH}
C {lab_wire.sym} 3120 270 0 0 {name=l11 lab=nand2_1}
C {lab_wire.sym} 3180 150 0 0 {name=l12 lab=G2_N}
C {lab_wire.sym} 3280 330 0 0 {name=l13 lab=nand2_1}
C {lab_wire.sym} 3280 200 0 0 {name=l14 lab=VDD}
C {lab_wire.sym} 3220 270 0 0 {name=l15 lab=WPH}
C {lab_wire.sym} 4020 270 0 0 {name=l16 lab=nand3_1}
C {lab_wire.sym} 4080 150 0 0 {name=l17 lab=G3_N}
C {lab_wire.sym} 4180 330 0 0 {name=l18 lab=nand3_1}
C {lab_wire.sym} 4180 200 0 0 {name=l19 lab=VDD}
C {lab_wire.sym} 4120 270 0 0 {name=l20 lab=WPH}
