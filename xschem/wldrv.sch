v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline NAND3 and delayed inverter driver} 40 -560 0 0 0.3 0.3 {}
T {select NAND3} 200 -450 0 0 0.25 0.25 {}
T {NAND3 pull-up, rise is not critical} 300 -380 0 0 0.15 0.15 {}
T {NAND3 pull-up} 300 -270 0 0 0.15 0.15 {}
T {NAND3 pull-up} 300 -160 0 0 0.15 0.15 {}
T {WLEN arrives last, next to the output} 300 -50 0 0 0.15 0.15 {}
T {three in series for a quick SEL_N fall} 300 60 0 0 0.15 0.15 {}
T {three in series for a quick SEL_N fall} 300 170 0 0 0.15 0.15 {}
T {delay inverters} 620 -450 0 0 0.25 0.25 {}
T {long and narrow, slow rise delays WL, on the gated supply in standby} 720 -380 0 0 0.15 0.15 {}
T {fast fall, WL falls promptly} 720 -270 0 0 0.15 0.15 {}
T {fast rise, WL falls promptly} 1140 -380 0 0 0.15 0.15 {}
T {minimum stack, slow fall into the WL inverter} 1140 -270 0 0 0.15 0.15 {}
T {minimum stack, slow fall into the WL inverter} 1140 -160 0 0 0.15 0.15 {}
T {wordline inverter} 1460 -450 0 0 0.25 0.25 {}
T {WL rise under 150 ps, on the gated supply so it holds no rail in standby} 1560 -380 0 0 0.15 0.15 {}
T {holds WL low, fast fall} 1560 -270 0 0 0.15 0.15 {}
T {wire to the row source driver} 280 290 0 0 0.15 0.15 {}
T {wire from driver to array} 700 290 0 0 0.15 0.15 {}
C {ipin.sym} 60 -500 0 0 {name=p1 lab=PA}
C {ipin.sym} 60 -480 0 0 {name=p2 lab=PB}
C {ipin.sym} 60 -460 0 0 {name=p3 lab=WLEN}
C {opin.sym} 60 -440 0 0 {name=p4 lab=SEL_N}
C {opin.sym} 60 -420 0 0 {name=p5 lab=WL}
C {iopin.sym} 60 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} 60 -380 0 0 {name=p7 lab=VSS}
C {iopin.sym} 60 -360 0 0 {name=p8 lab=VDG}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -370 0 0 {name=MPSA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -400 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -370 0 0 {name=l2 lab=PA}
C {lab_pin.sym} 260 -370 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 -340 0 1 {name=l4 lab=SEL_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -260 0 0 {name=MPSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -290 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -260 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 260 -260 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 260 -230 0 1 {name=l8 lab=SEL_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -150 0 0 {name=MPSC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -180 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -150 0 0 {name=l10 lab=WLEN}
C {lab_pin.sym} 260 -150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 260 -120 0 1 {name=l12 lab=SEL_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MNSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=l13 lab=SEL_N}
C {lab_pin.sym} 220 -40 0 0 {name=l14 lab=WLEN}
C {lab_pin.sym} 260 -40 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 260 -10 0 1 {name=l16 lab=select_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 70 0 0 {name=MNSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 40 0 1 {name=l17 lab=select_1}
C {lab_pin.sym} 220 70 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 260 70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=l20 lab=select_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 180 0 0 {name=MNSC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 150 0 1 {name=l21 lab=select_2}
C {lab_pin.sym} 220 180 0 0 {name=l22 lab=PA}
C {lab_pin.sym} 260 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 260 210 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -370 0 0 {name=MPD1 l=0.35u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 1 {name=l25 lab=VDG}
C {lab_pin.sym} 640 -370 0 0 {name=l26 lab=SEL_N}
C {lab_pin.sym} 680 -370 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 680 -340 0 1 {name=l28 lab=DELAY1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -260 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -290 0 1 {name=l29 lab=DELAY1}
C {lab_pin.sym} 640 -260 0 0 {name=l30 lab=SEL_N}
C {lab_pin.sym} 680 -260 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 680 -230 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -370 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -400 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1060 -370 0 0 {name=l34 lab=DELAY1}
C {lab_pin.sym} 1100 -370 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1100 -340 0 1 {name=l36 lab=DELAY2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -260 0 0 {name=MND2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -290 0 1 {name=l37 lab=DELAY2}
C {lab_pin.sym} 1060 -260 0 0 {name=l38 lab=DELAY1}
C {lab_pin.sym} 1100 -260 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1100 -230 0 1 {name=l40 lab=delay2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -150 0 0 {name=MND2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 1 {name=l41 lab=delay2_1}
C {lab_pin.sym} 1060 -150 0 0 {name=l42 lab=DELAY1}
C {lab_pin.sym} 1100 -150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1100 -120 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -370 0 0 {name=MPWL l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -400 0 1 {name=l45 lab=VDG}
C {lab_pin.sym} 1480 -370 0 0 {name=l46 lab=DELAY2}
C {lab_pin.sym} 1520 -370 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1520 -340 0 1 {name=l48 lab=WL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -260 0 0 {name=MNWL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l49 lab=WL}
C {lab_pin.sym} 1480 -260 0 0 {name=l50 lab=DELAY2}
C {lab_pin.sym} 1520 -260 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 -230 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 300 0 0 {name=CSEL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l53 lab=SEL_N}
C {lab_pin.sym} 240 330 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 300 0 0 {name=CWL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l55 lab=WL}
C {lab_pin.sym} 660 330 0 1 {name=l56 lab=VSS}
