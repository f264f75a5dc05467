v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline NAND3 and delayed inverter driver} 40 -260 0 0 0.3 0.3 {}
T {select NAND3} 240 -170 0 0 0.25 0.25 {}
T {MPSA, MPSB, MPSC: 0.3/0.13,
NAND3 pull-up, rise is not critical} 240 -120 0 0 0.2 0.2 {}
T {MNSA: 0.6/0.13, WLEN arrives
last, next to the output} 710 190 0 0 0.2 0.2 {}
T {MNSB, MNSC: 0.6/0.13, three in
series for a quick SEL_N fall} 710 340 0 0 0.2 0.2 {}
T {CSEL: 1 fF, wire to the
row source driver} 1015 260 0 0 0.2 0.2 {}
T {delay inverters} 1140 -170 0 0 0.25 0.25 {}
T {MPD1: 0.15/0.35, long and narrow,
slow rise delays WL, on the
gated supply in standby} 1310 10 0 0 0.2 0.2 {}
T {MND1: 0.3/0.13, fast fall,
WL falls promptly} 1310 250 0 0 0.2 0.2 {}
T {MPD2: 0.5/0.13, fast rise,
WL falls promptly} 1750 20 0 0 0.2 0.2 {}
T {MND2A, MND2B: 0.15/0.13,
minimum stack, slow fall
into the WL inverter} 1750 240 0 0 0.2 0.2 {}
T {wordline inverter} 1940 -170 0 0 0.25 0.25 {}
T {MPWL: 1.6/0.2, WL rise under 150 ps,
on the gated supply so it
holds no rail in standby} 2150 -20 0 0 0.2 0.2 {}
T {MNWL: 0.6/0.13,
holds WL low, fast fall} 2150 250 0 0 0.2 0.2 {}
T {CWL: 2 fF, wire from
driver to array} 2235 330 0 0 0.2 0.2 {}
N 40 0 2070 0 {lab=VDD}
N 40 520 2220 520 {lab=VSS}
N 40 -40 2060 -40 {lab=VDG}
N 300 50 300 0 {lab=VDD}
N 300 80 310 80 {lab=VDD}
N 310 80 310 50 {lab=VDD}
N 310 50 300 50 {lab=VDD}
N 460 50 460 0 {lab=VDD}
N 460 80 470 80 {lab=VDD}
N 470 80 470 50 {lab=VDD}
N 470 50 460 50 {lab=VDD}
N 620 50 620 0 {lab=VDD}
N 620 80 630 80 {lab=VDD}
N 630 80 630 50 {lab=VDD}
N 630 50 620 50 {lab=VDD}
N 620 450 620 520 {lab=VSS}
N 620 420 630 420 {lab=VSS}
N 630 420 630 450 {lab=VSS}
N 630 450 620 450 {lab=VSS}
N 620 220 630 220 {lab=VSS}
N 630 220 630 320 {lab=VSS}
N 620 320 630 320 {lab=VSS}
N 630 320 630 420 {lab=VSS}
N 300 110 300 150 {lab=SEL_N}
N 300 150 620 150 {lab=SEL_N}
N 460 110 460 150 {lab=SEL_N}
N 620 110 620 190 {lab=SEL_N}
N 620 250 620 290 {lab=select_1}
N 620 350 620 390 {lab=select_2}
N 60 420 580 420 {lab=PA}
N 260 80 240 80 {lab=PA}
N 240 80 240 420 {lab=PA}
N 60 320 580 320 {lab=PB}
N 420 80 400 80 {lab=PB}
N 400 80 400 320 {lab=PB}
N 60 220 580 220 {lab=WLEN}
N 580 80 560 80 {lab=WLEN}
N 560 80 560 220 {lab=WLEN}
N 620 150 1160 150 {lab=SEL_N}
N 900 150 900 470 {lab=SEL_N}
N 900 470 940 470 {lab=SEL_N}
N 1000 210 1000 520 {lab=VSS}
N 1220 250 1220 520 {lab=VSS}
N 1220 220 1230 220 {lab=VSS}
N 1230 220 1230 250 {lab=VSS}
N 1230 250 1220 250 {lab=VSS}
N 1180 80 1160 80 {lab=SEL_N}
N 1160 80 1160 220 {lab=SEL_N}
N 1160 220 1180 220 {lab=SEL_N}
N 1220 110 1220 190 {lab=DELAY1}
N 1220 50 1220 -40 {lab=VDG}
N 1220 80 1230 80 {lab=VDD}
N 1230 80 1230 0 {lab=VDD}
N 1660 50 1660 0 {lab=VDD}
N 1660 80 1670 80 {lab=VDD}
N 1670 80 1670 50 {lab=VDD}
N 1670 50 1660 50 {lab=VDD}
N 1660 350 1660 520 {lab=VSS}
N 1660 320 1670 320 {lab=VSS}
N 1670 320 1670 350 {lab=VSS}
N 1670 350 1660 350 {lab=VSS}
N 1660 220 1670 220 {lab=VSS}
N 1670 220 1670 320 {lab=VSS}
N 1660 110 1660 190 {lab=DELAY2}
N 1660 250 1660 290 {lab=delay2_1}
N 1620 80 1600 80 {lab=DELAY1}
N 1600 80 1600 320 {lab=DELAY1}
N 1600 320 1620 320 {lab=DELAY1}
N 1600 220 1620 220 {lab=DELAY1}
N 1220 150 1600 150 {lab=DELAY1}
N 2060 250 2060 520 {lab=VSS}
N 2060 220 2070 220 {lab=VSS}
N 2070 220 2070 250 {lab=VSS}
N 2070 250 2060 250 {lab=VSS}
N 2020 80 2000 80 {lab=DELAY2}
N 2000 80 2000 220 {lab=DELAY2}
N 2000 220 2020 220 {lab=DELAY2}
N 2060 110 2060 190 {lab=WL}
N 2060 50 2060 -40 {lab=VDG}
N 2060 80 2070 80 {lab=VDD}
N 2070 80 2070 0 {lab=VDD}
N 1660 150 2000 150 {lab=DELAY2}
N 2060 150 2320 150 {lab=WL}
N 2220 210 2220 520 {lab=VSS}
C {ipin.sym} 60 420 0 0 {name=p1 lab=PA}
C {ipin.sym} 60 320 0 0 {name=p2 lab=PB}
C {ipin.sym} 60 220 0 0 {name=p3 lab=WLEN}
C {opin.sym} 940 470 0 0 {name=p4 lab=SEL_N}
C {opin.sym} 2320 150 0 0 {name=p5 lab=WL}
C {iopin.sym} 40 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} 40 520 0 1 {name=p7 lab=VSS}
C {iopin.sym} 40 -40 0 1 {name=p8 lab=VDG}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 80 0 0 {name=MPSA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 80 0 0 {name=MPSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 80 0 0 {name=MPSC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MNSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MNSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MNSC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 80 0 0 {name=MPD1 l=0.35u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 80 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 220 0 0 {name=MND2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 320 0 0 {name=MND2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 80 0 0 {name=MPWL l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 220 0 0 {name=MNWL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 180 0 0 {name=CSEL model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2220 180 0 0 {name=CWL model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 620 270 0 0 {name=l1 lab=select_1}
C {lab_wire.sym} 620 370 0 0 {name=l2 lab=select_2}
C {lab_wire.sym} 1660 270 0 0 {name=l3 lab=delay2_1}
C {lab_wire.sym} 1400 150 0 0 {name=l4 lab=DELAY1}
C {lab_wire.sym} 1840 150 0 0 {name=l5 lab=DELAY2}
