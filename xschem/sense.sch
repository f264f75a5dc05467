v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense: skewed inverter and SAE latch} 40 -80 0 0 0.3 0.3 {}
T {P2: 0.15/0.13, SAE inverter} 300 40 0 0 0.2 0.2 {}
T {N4 to N7: 0.15/0.13, SAE inverter,
four in series for standby} 40 560 0 0 0.2 0.2 {}
T {P1: 0.2/0.4, skewed inverter,
long for standby leakage} 660 240 0 0 0.2 0.2 {}
T {N1: 0.15/0.13, skewed inverter,
minimum and weak} 660 370 0 0 0.2 0.2 {}
T {N2: 0.15/0.13, source diode lifts
the trip to about 0.7 VDD} 520 560 0 1 0.2 0.2 {}
T {N3: 0.15/0.13, grounds S while SAE is low,
the diode is too slow at cold} 740 560 0 0 0.2 0.2 {}
T {P3: 0.15/0.5, latch input, long for
standby, Q rise not critical} 1250 140 0 0 0.2 0.2 {}
T {P4: 0.15/0.13, latch input,
small load on X} 1250 240 0 0 0.2 0.2 {}
T {N8: 0.6/0.13, latch input,
Q fall of a read 0} 1250 365 0 0 0.2 0.2 {}
T {N9, N10: 0.6/0.13, latch input,
three in series for standby} 1250 520 0 0 0.2 0.2 {}
T {P6: 0.15/0.5, keeper,
on while SAE is low} 1760 40 0 0 0.2 0.2 {}
T {P7, P8: 0.15/0.5, keeper,
two in series for standby} 1760 195 0 0 0.2 0.2 {}
T {N14 to N16: 0.15/0.13, keeper,
three in series for standby} 1760 510 0 0 0.2 0.2 {}
T {N17: 0.15/0.13, keeper,
on while SAE is low} 1760 675 0 0 0.2 0.2 {}
T {P5: 0.15/1, keeper inverter,
long for standby} 2160 385 0 0 0.2 0.2 {}
T {N11 to N13: 0.15/0.13, keeper inverter,
three in series for standby} 2160 600 0 0 0.2 0.2 {}
N 1620 0 2080 0 {lab=VDD}
N 1620 800 2080 800 {lab=VSS}
N 60 120 140 120 {lab=SAE}
N 140 120 140 480 {lab=SAE}
N 180 0 180 30 {lab=VDD}
N 180 60 190 60 {lab=VDD}
N 190 30 190 60 {lab=VDD}
N 180 30 190 30 {lab=VDD}
N 180 120 180 150 {lab=SAE_N}
N 180 120 240 120 {lab=SAE_N}
N 180 210 180 250 {lab=N1}
N 180 310 180 350 {lab=N2}
N 180 410 180 450 {lab=N3}
N 180 510 180 800 {lab=VSS}
N 180 180 190 180 {lab=VSS}
N 180 280 190 280 {lab=VSS}
N 180 380 190 380 {lab=VSS}
N 180 480 190 480 {lab=VSS}
N 190 480 190 510 {lab=VSS}
N 180 510 190 510 {lab=VSS}
N 440 320 500 320 {lab=BL}
N 500 320 500 380 {lab=BL}
N 540 0 540 230 {lab=VDD}
N 540 260 550 260 {lab=VDD}
N 550 230 550 260 {lab=VDD}
N 540 230 550 230 {lab=VDD}
N 540 320 540 350 {lab=X}
N 540 320 1100 320 {lab=X}
N 540 380 600 380 {lab=VSS}
N 540 430 540 450 {lab=S}
N 480 480 500 480 {lab=S}
N 480 430 480 480 {lab=S}
N 480 430 540 430 {lab=S}
N 540 430 720 430 {lab=S}
N 720 430 720 450 {lab=S}
N 540 480 550 480 {lab=VSS}
N 550 480 550 510 {lab=VSS}
N 540 510 550 510 {lab=VSS}
N 540 510 540 800 {lab=VSS}
N 660 480 680 480 {lab=SAE_N}
N 720 480 730 480 {lab=VSS}
N 730 480 730 510 {lab=VSS}
N 720 510 730 510 {lab=VSS}
N 720 510 720 800 {lab=VSS}
N 1140 0 1140 130 {lab=VDD}
N 1080 160 1100 160 {lab=SAE_N}
N 1140 190 1140 230 {lab=P1}
N 1100 320 1100 380 {lab=X}
N 1140 320 1140 350 {lab=Q}
N 1140 320 1620 320 {lab=Q}
N 1140 410 1140 450 {lab=N4}
N 1140 510 1140 550 {lab=N5}
N 1100 530 1100 580 {lab=SAE}
N 1080 530 1100 530 {lab=SAE}
N 1140 610 1140 800 {lab=VSS}
N 1140 160 1150 160 {lab=VDD}
N 1140 260 1150 260 {lab=VDD}
N 1150 160 1150 260 {lab=VDD}
N 1140 130 1150 130 {lab=VDD}
N 1140 380 1150 380 {lab=VSS}
N 1140 480 1150 480 {lab=VSS}
N 1140 580 1150 580 {lab=VSS}
N 1150 580 1150 610 {lab=VSS}
N 1140 610 1150 610 {lab=VSS}
N 1620 0 1620 30 {lab=VDD}
N 1660 60 1680 60 {lab=SAE}
N 1620 90 1620 130 {lab=P2}
N 1620 190 1620 230 {lab=P3}
N 1620 320 1620 350 {lab=Q}
N 2120 320 2420 320 {lab=Q}
N 1620 410 1620 450 {lab=N8}
N 1620 510 1620 550 {lab=N9}
N 1620 610 1620 650 {lab=N10}
N 1660 680 1680 680 {lab=SAE_N}
N 1620 710 1620 800 {lab=VSS}
N 1660 460 1660 580 {lab=Z}
N 1610 60 1620 60 {lab=VDD}
N 1610 160 1620 160 {lab=VDD}
N 1610 260 1620 260 {lab=VDD}
N 1610 160 1610 260 {lab=VDD}
N 1610 30 1620 30 {lab=VDD}
N 1610 380 1620 380 {lab=VSS}
N 1610 480 1620 480 {lab=VSS}
N 1610 580 1620 580 {lab=VSS}
N 1610 680 1620 680 {lab=VSS}
N 1610 680 1610 710 {lab=VSS}
N 1610 710 1620 710 {lab=VSS}
N 2080 0 2080 370 {lab=VDD}
N 2070 400 2080 400 {lab=VDD}
N 2070 370 2070 400 {lab=VDD}
N 2070 370 2080 370 {lab=VDD}
N 2080 460 2080 490 {lab=Z}
N 1660 460 2080 460 {lab=Z}
N 2080 550 2080 590 {lab=N6}
N 2080 650 2080 690 {lab=N7}
N 2080 750 2080 800 {lab=VSS}
N 2120 320 2120 720 {lab=Q}
N 2070 520 2080 520 {lab=VSS}
N 2070 620 2080 620 {lab=VSS}
N 2070 720 2080 720 {lab=VSS}
N 2070 720 2070 750 {lab=VSS}
N 2070 750 2080 750 {lab=VSS}
N 140 60 140 120 {lab=SAE}
N 40 0 180 0 {lab=VDD}
N 180 90 180 120 {lab=SAE_N}
N 40 800 180 800 {lab=VSS}
N 190 180 190 280 {lab=VSS}
N 190 280 190 380 {lab=VSS}
N 190 380 190 480 {lab=VSS}
N 500 260 500 320 {lab=BL}
N 180 0 540 0 {lab=VDD}
N 540 290 540 320 {lab=X}
N 1100 260 1100 320 {lab=X}
N 540 410 540 430 {lab=S}
N 180 800 540 800 {lab=VSS}
N 540 800 720 800 {lab=VSS}
N 540 0 1140 0 {lab=VDD}
N 1140 290 1140 320 {lab=Q}
N 1620 290 1620 320 {lab=Q}
N 1100 480 1100 530 {lab=SAE}
N 720 800 1140 800 {lab=VSS}
N 1150 130 1150 160 {lab=VDD}
N 1150 380 1150 480 {lab=VSS}
N 1150 480 1150 580 {lab=VSS}
N 1140 0 1620 0 {lab=VDD}
N 1140 800 1620 800 {lab=VSS}
N 1610 30 1610 60 {lab=VDD}
N 1610 60 1610 160 {lab=VDD}
N 1610 380 1610 480 {lab=VSS}
N 1610 480 1610 580 {lab=VSS}
N 1610 580 1610 680 {lab=VSS}
N 1660 160 1660 460 {lab=Z}
N 2080 430 2080 460 {lab=Z}
N 1620 320 2120 320 {lab=Q}
N 2070 520 2070 620 {lab=VSS}
N 2070 620 2070 720 {lab=VSS}
C {iopin.sym} 440 320 0 1 {name=p1 lab=BL}
C {ipin.sym} 60 120 0 0 {name=p2 lab=SAE}
C {opin.sym} 2420 320 0 0 {name=p3 lab=Q}
C {iopin.sym} 40 0 0 1 {name=p4 lab=VDD}
C {iopin.sym} 40 800 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MP1 l=0.4u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 380 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 480 0 0 {name=l2 lab=SAE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 60 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 120 0 1 {name=l3 lab=SAE_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 180 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 280 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 380 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 480 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 160 0 0 {name=MP3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 160 0 0 {name=l4 lab=SAE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 380 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 480 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 580 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 530 0 0 {name=l5 lab=SAE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 1 {name=MP5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 1 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 620 0 1 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 1 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 60 0 1 {name=MP6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 60 0 1 {name=l6 lab=SAE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 160 0 1 {name=MP7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 260 0 1 {name=MP8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 380 0 1 {name=MN14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 480 0 1 {name=MN15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 580 0 1 {name=MN16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 680 0 1 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 680 0 1 {name=l7 lab=SAE_N}
C {lab_wire.sym} 180 230 0 0 {name=l8 lab=N1}
C {lab_wire.sym} 180 330 0 0 {name=l9 lab=N2}
C {lab_wire.sym} 180 430 0 0 {name=l10 lab=N3}
C {lab_wire.sym} 800 320 0 0 {name=l11 lab=X}
C {lab_wire.sym} 660 430 0 0 {name=l12 lab=S}
C {lab_wire.sym} 1140 210 0 0 {name=l13 lab=P1}
C {lab_wire.sym} 1140 430 0 0 {name=l14 lab=N4}
C {lab_wire.sym} 1140 530 0 0 {name=l15 lab=N5}
C {lab_wire.sym} 1620 110 0 1 {name=l16 lab=P2}
C {lab_wire.sym} 1620 210 0 1 {name=l17 lab=P3}
C {lab_wire.sym} 1620 430 0 1 {name=l18 lab=N8}
C {lab_wire.sym} 1620 530 0 1 {name=l19 lab=N9}
C {lab_wire.sym} 1620 630 0 1 {name=l20 lab=N10}
C {lab_wire.sym} 1900 460 0 0 {name=l21 lab=Z}
C {lab_wire.sym} 2080 570 0 1 {name=l22 lab=N6}
C {lab_wire.sym} 2080 670 0 1 {name=l23 lab=N7}
