v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source reference: shared switches and kick follower} 40 -680 0 0 0.3 0.3 {}
C {ipin.sym} 60 -600 0 0 {name=p1 lab=SLP}
C {ipin.sym} 60 -580 0 0 {name=p2 lab=KICK}
C {ipin.sym} 60 -560 0 0 {name=p3 lab=VR}
C {opin.sym} 60 -540 0 0 {name=p4 lab=SLPB}
C {iopin.sym} 60 -520 0 0 {name=p5 lab=K}
C {opin.sym} 60 -500 0 0 {name=p6 lab=VBN}
C {iopin.sym} 60 -480 0 0 {name=p7 lab=VDX}
C {iopin.sym} 60 -460 0 0 {name=p8 lab=RGX}
C {iopin.sym} 60 -440 0 0 {name=p9 lab=VDXR}
C {iopin.sym} 60 -420 0 0 {name=p10 lab=VDD}
C {iopin.sym} 60 -400 0 0 {name=p11 lab=VSS}
C {iopin.sym} 60 -380 0 0 {name=p12 lab=RGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l2 lab=SLP}
C {lab_pin.sym} 260 200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 230 0 1 {name=l4 lab=SLPB}
T {MP1: 16 rows and wire} 300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l5 lab=SLPB}
C {lab_pin.sym} 660 200 0 0 {name=l6 lab=SLP}
C {lab_pin.sym} 700 200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 700 230 0 1 {name=l8 lab=VSS}
T {MN1: 16 rows and wire} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l10 lab=SLP}
C {lab_pin.sym} 1140 200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1140 230 0 1 {name=l12 lab=grx}
T {MP2: gate swing VDD to RGND} 1180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l13 lab=grx}
C {lab_pin.sym} 1540 200 0 0 {name=l14 lab=SLP}
C {lab_pin.sym} 1580 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 230 0 1 {name=l16 lab=RGND}
T {MN2: gate swing VDD to RGND} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 460 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 460 0 0 {name=l18 lab=KICK}
C {lab_pin.sym} 260 460 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 260 490 0 1 {name=l20 lab=kickb}
T {MP3: bias enable} 300 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 460 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 430 0 1 {name=l21 lab=kickb}
C {lab_pin.sym} 660 460 0 0 {name=l22 lab=KICK}
C {lab_pin.sym} 700 460 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 700 490 0 1 {name=l24 lab=VSS}
T {MN3: bias enable} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 460 0 0 {name=MHX l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1100 460 0 0 {name=l26 lab=SLP}
C {lab_pin.sym} 1140 460 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1140 490 0 1 {name=l28 lab=VDX}
T {MHX: write pull-up header, long against standby leakage} 1180 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 460 0 0 {name=MHR l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1540 460 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1580 460 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1580 490 0 1 {name=l32 lab=VDXR}
T {MHR: replica row share of the off header} 1620 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 720 0 0 {name=MRX l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l33 lab=RGX}
C {lab_pin.sym} 220 720 0 0 {name=l34 lab=grx}
C {lab_pin.sym} 260 720 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 260 750 0 1 {name=l36 lab=RGND}
T {MRX: RGND switch shared by rows, opens in standby} 300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 720 0 0 {name=MRG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 690 0 1 {name=l37 lab=RGX}
C {lab_pin.sym} 660 720 0 0 {name=l38 lab=SLP}
C {lab_pin.sym} 700 720 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 700 750 0 1 {name=l40 lab=VSS}
T {MRG: RGX to ground in standby, row switches then off at -0.2 V} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 720 0 0 {name=MBS l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1100 720 0 0 {name=l42 lab=kickb}
C {lab_pin.sym} 1140 720 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1140 750 0 1 {name=l44 lab=VBN}
T {MBS: bias source, fast start of VBN} 1180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=MBN l=1u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l45 lab=VBN}
C {lab_pin.sym} 1540 720 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 1580 720 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 750 0 1 {name=l48 lab=VSS}
T {MBN: bias diode, rows land on the replica at tt} 1620 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 980 0 0 {name=MBD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 950 0 1 {name=l49 lab=VBN}
C {lab_pin.sym} 220 980 0 0 {name=l50 lab=kickb}
C {lab_pin.sym} 260 980 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 260 1010 0 1 {name=l52 lab=VSS}
T {MBD: bias off} 300 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 980 0 0 {name=MKS l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 950 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 660 980 0 0 {name=l54 lab=kickb}
C {lab_pin.sym} 700 980 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 700 1010 0 1 {name=l56 lab=K}
T {MKS: kick rail supply, about 32 row sinks} 740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 980 0 0 {name=MKF l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 950 0 1 {name=l57 lab=K}
C {lab_pin.sym} 1100 980 0 0 {name=l58 lab=VR}
C {lab_pin.sym} 1140 980 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1140 1010 0 1 {name=l60 lab=VSS}
T {MKF: follower, current density of the row devices} 1180 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 980 0 0 {name=MVR l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 950 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1540 980 0 0 {name=l62 lab=VR}
C {lab_pin.sym} 1580 980 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 1010 0 1 {name=l64 lab=VSS}
T {MVR: holds VR against follower kickback} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 1240 0 0 {name=CKB model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1210 0 1 {name=l65 lab=VR}
C {lab_pin.sym} 240 1270 0 1 {name=l66 lab=kickb}
T {CKB: cancels follower kickback} 300 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1240 0 0 {name=MKD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1210 0 1 {name=l67 lab=K}
C {lab_pin.sym} 660 1240 0 0 {name=l68 lab=kickb}
C {lab_pin.sym} 700 1240 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 700 1270 0 1 {name=l70 lab=VSS}
T {MKD: kick rail off} 740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1240 0 0 {name=CK model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1120 1210 0 1 {name=l71 lab=K}
C {lab_pin.sym} 1120 1270 0 1 {name=l72 lab=VSS}
T {CK: rail along 16 rows} 1180 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1240 0 0 {name=CVBN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1560 1210 0 1 {name=l73 lab=VBN}
C {lab_pin.sym} 1560 1270 0 1 {name=l74 lab=VSS}
T {CVBN: rail along 16 rows} 1620 1180 0 0 0.2 0.2 {}
