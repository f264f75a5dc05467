v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source reference: standby node, replica, kick and shared switches} 40 -260 0 0 0.3 0.3 {}
T {control inverters} 140 -160 0 0 0.25 0.25 {}
T {MPK: 1/0.13, MNK: 0.2/0.13,
kick inverter} 310 10 0 0 0.2 0.2 {}
T {MLP0 to MLP11: twelve 0.15/100 PMOS in series, bias current of a few nA} 1060 -110 0 0 0.2 0.2 {}
T {MLP0} 1078 108 0 0 0.15 0.15 {}
T {MLP1} 1178 108 0 0 0.15 0.15 {}
T {MLP2} 1278 108 0 0 0.15 0.15 {}
T {MLP3} 1378 108 0 0 0.15 0.15 {}
T {MLP4} 1478 108 0 0 0.15 0.15 {}
T {MLP5} 1578 108 0 0 0.15 0.15 {}
T {MLP6} 1678 108 0 0 0.15 0.15 {}
T {MLP7} 1778 108 0 0 0.15 0.15 {}
T {MLP8} 1878 108 0 0 0.15 0.15 {}
T {MLP9} 1978 108 0 0 0.15 0.15 {}
T {MLP10} 2078 108 0 0 0.15 0.15 {}
T {MLP11} 2178 108 0 0 0.15 0.15 {}
T {splitter} 2190 190 0 0 0.25 0.25 {}
T {MSS0 to MSS31:
0.15/1 each, 32 in
parallel to VS} 1980 230 0 0 0.2 0.2 {}
T {MSR: 0.15/1, one part to VR,
32 to 1 splitter so VS gets
32 parts and VR one} 2560 230 0 0 0.2 0.2 {}
T {MCS0 to MCS31:
clamp units 0.25/4,
diode-connected,
on VS} 1980 480 0 0 0.2 0.2 {}
T {MCR: 0.25/4, the same
clamp, one unit on VR} 2560 480 0 0 0.2 0.2 {}
T {MGR: 0.15/20,
gate-leakage
trim on VR} 2800 180 0 0 0.2 0.2 {}
T {MVR: 2/2, VR
decoupling MOS cap} 2980 480 0 0 0.2 0.2 {}
T {CKB: 2.07x2.07 um MIM,
cancels MKF's kickback on VR
to a few mV at every corner} 3130 480 0 0 0.2 0.2 {}
T {kick} 3490 -160 0 0 0.25 0.25 {}
T {MKS charges K, the follower MKF sets K one threshold above VR,
MFD mirrors into the MK3 sink on VS, MK1 and MK2 drive VS toward VR.
MKD, MFDD, MKMD pull down outside the kick.
The sink follows kickd, one stage after kickb, so that it stops only
once MKS and MK1 are off: stopping it first dumps 14 mV onto VS.} 3490 -120 0 0 0.2 0.2 {}
T {MKS: 8/0.5
MKF: 12/0.13} 3860 10 0 0 0.2 0.2 {}
T {MFD, MFDS:
8/0.13} 3860 530 0 0 0.2 0.2 {}
T {MKD:
0.5/0.13} 3510 260 0 0 0.2 0.2 {}
T {MFDD:
0.3/0.13} 4070 400 0 0 0.2 0.2 {}
T {MK3, MK3S:
8/0.13} 4270 520 0 0 0.2 0.2 {}
T {MK1: 16/0.13
MK2: 12/0.13, as MKF
so that VS lands on VR} 4620 190 0 0 0.2 0.2 {}
T {MKMD:
0.5/0.13} 4870 400 0 0 0.2 0.2 {}
T {RGX switch to RGND} 5130 -160 0 0 0.25 0.25 {}
T {MP2, MP2C, MN2, MN2K: RGX switch gate driver. The cascode
MP2C and the keeper MN2 hold no more than VDD in standby.} 5130 -120 0 0 0.2 0.2 {}
T {MP2: 1/0.3
MP2C: 1/0.13} 5340 10 0 0 0.2 0.2 {}
T {MN2:
0.3/0.13} 5290 400 0 0 0.2 0.2 {}
T {MN2K:
1/0.13} 5550 400 0 0 0.2 0.2 {}
T {MRX: 60/0.45 thick oxide,
RGX-to-RGND switch: 2.4x the
drive of an 8/0.13 pair at 2/3
of its standby leakage} 5910 520 0 0 0.2 0.2 {}
T {MRG: 1/0.13, ties RGX
to ground in standby} 6170 400 0 0 0.2 0.2 {}
T {write and gated supply headers} 6550 -160 0 0 0.25 0.25 {}
T {MHX: 12/1, write header,
long for standby} 6760 190 0 0 0.2 0.2 {}
T {MGA, MGB: 60/0.5, stacked
VDG header, WL rise droops
VDG under 40 mV} 7260 60 0 0 0.2 0.2 {}
T {MGD: 1/0.13, VDG
pull-down in standby} 7210 400 0 0 0.2 0.2 {}
T {CVDG: 20x20 um MIM,
VDG decoupling at WL rise} 7390 420 0 0 0.2 0.2 {}
T {MPKD: 1/0.5, MNKD: 1/0.13,
kickd for the sink; MPKD long:
off across VDD in standby} 510 200 0 0 0.2 0.2 {}
N 220 50 220 0 {lab=VDD}
N 220 80 230 80 {lab=VDD}
N 230 80 230 50 {lab=VDD}
N 230 50 220 50 {lab=VDD}
N 220 250 220 900 {lab=VSS}
N 220 220 230 220 {lab=VSS}
N 230 220 230 250 {lab=VSS}
N 230 250 220 250 {lab=VSS}
N 180 80 160 80 {lab=KICK}
N 160 80 160 220 {lab=KICK}
N 160 220 180 220 {lab=KICK}
N 220 110 220 190 {lab=kickb}
N 60 150 160 150 {lab=KICK}
N 220 150 280 150 {lab=kickb}
N 660 50 660 0 {lab=VDD}
N 660 80 670 80 {lab=VDD}
N 670 80 670 50 {lab=VDD}
N 670 50 660 50 {lab=VDD}
N 660 250 660 900 {lab=VSS}
N 660 220 670 220 {lab=VSS}
N 670 220 670 250 {lab=VSS}
N 670 250 660 250 {lab=VSS}
N 1100 60 1100 0 {lab=VDD}
N 1100 100 1100 140 {lab=VS}
N 1070 60 1070 0 {lab=VDD}
N 1200 60 1200 0 {lab=VDD}
N 1200 100 1200 140 {lab=VS}
N 1130 60 1170 60 {lab=nb1}
N 1300 60 1300 0 {lab=VDD}
N 1300 100 1300 140 {lab=VS}
N 1230 60 1270 60 {lab=nb2}
N 1400 60 1400 0 {lab=VDD}
N 1400 100 1400 140 {lab=VS}
N 1330 60 1370 60 {lab=nb3}
N 1500 60 1500 0 {lab=VDD}
N 1500 100 1500 140 {lab=VS}
N 1430 60 1470 60 {lab=nb4}
N 1600 60 1600 0 {lab=VDD}
N 1600 100 1600 140 {lab=VS}
N 1530 60 1570 60 {lab=nb5}
N 1700 60 1700 0 {lab=VDD}
N 1700 100 1700 140 {lab=VS}
N 1630 60 1670 60 {lab=nb6}
N 1800 60 1800 0 {lab=VDD}
N 1800 100 1800 140 {lab=VS}
N 1730 60 1770 60 {lab=nb7}
N 1900 60 1900 0 {lab=VDD}
N 1900 100 1900 140 {lab=VS}
N 1830 60 1870 60 {lab=nb8}
N 2000 60 2000 0 {lab=VDD}
N 2000 100 2000 140 {lab=VS}
N 1930 60 1970 60 {lab=nb9}
N 2100 60 2100 0 {lab=VDD}
N 2100 100 2100 140 {lab=VS}
N 2030 60 2070 60 {lab=nb10}
N 2200 60 2200 0 {lab=VDD}
N 2200 100 2200 140 {lab=VS}
N 2130 60 2170 60 {lab=nb11}
N 1100 140 2200 140 {lab=VS}
N 2230 60 2230 220 {lab=nb}
N 2230 220 2470 220 {lab=nb}
N 2230 250 2230 220 {lab=nb}
N 2470 250 2470 220 {lab=nb}
N 2270 280 2430 280 {lab=VR}
N 2350 280 2350 360 {lab=VR}
N 2350 360 2470 360 {lab=VR}
N 2470 310 2470 360 {lab=VR}
N 2230 310 2230 360 {lab=VS}
N 2230 280 2170 280 {lab=VDD}
N 2470 280 2530 280 {lab=VDD}
N 2230 410 2230 360 {lab=VS}
N 2470 410 2470 360 {lab=VR}
N 2230 470 2230 900 {lab=VSS}
N 2470 470 2470 900 {lab=VSS}
N 2270 440 2290 440 {lab=VSS}
N 2290 440 2290 900 {lab=VSS}
N 2430 440 2410 440 {lab=VSS}
N 2410 440 2410 900 {lab=VSS}
N 2230 440 2170 440 {lab=VDD}
N 2470 440 2530 440 {lab=VDD}
N 2230 360 1200 360 {lab=VS}
N 1950 360 1950 140 {lab=VS}
N 2470 360 3210 360 {lab=VR}
N 2710 360 2710 280 {lab=VR}
N 2710 280 2730 280 {lab=VR}
N 2770 250 2770 0 {lab=VDD}
N 2770 280 2780 280 {lab=VDD}
N 2780 280 2780 250 {lab=VDD}
N 2780 250 2770 250 {lab=VDD}
N 2770 280 2780 280 {lab=VDD}
N 2780 280 2780 310 {lab=VDD}
N 2780 310 2770 310 {lab=VDD}
N 2890 360 2890 440 {lab=VR}
N 2890 440 2910 440 {lab=VR}
N 2950 470 2950 900 {lab=VSS}
N 2950 440 2960 440 {lab=VSS}
N 2960 440 2960 470 {lab=VSS}
N 2960 470 2950 470 {lab=VSS}
N 2950 440 2960 440 {lab=VSS}
N 2960 440 2960 410 {lab=VSS}
N 2960 410 2950 410 {lab=VSS}
N 3770 50 3770 0 {lab=VDD}
N 3770 80 3780 80 {lab=VDD}
N 3780 80 3780 50 {lab=VDD}
N 3780 50 3770 50 {lab=VDD}
N 3770 110 3770 190 {lab=K}
N 3770 250 3770 330 {lab=fd}
N 3770 390 3770 430 {lab=fds}
N 3770 490 3770 900 {lab=VSS}
N 3770 460 3760 460 {lab=VSS}
N 3760 460 3760 490 {lab=VSS}
N 3760 490 3770 490 {lab=VSS}
N 3770 360 3710 360 {lab=VSS}
N 3770 220 3830 220 {lab=VDD}
N 3810 360 3810 290 {lab=fd}
N 3810 460 3850 460 {lab=kickd}
N 3730 80 3610 80 {lab=kickb}
N 3730 220 3630 220 {lab=VR}
N 3470 190 3470 150 {lab=K}
N 3470 150 3770 150 {lab=K}
N 3470 250 3470 900 {lab=VSS}
N 3470 220 3480 220 {lab=VSS}
N 3480 220 3480 250 {lab=VSS}
N 3480 250 3470 250 {lab=VSS}
N 3430 220 3410 220 {lab=kickb}
N 3770 290 4170 290 {lab=fd}
N 4030 330 4030 290 {lab=fd}
N 4030 390 4030 900 {lab=VSS}
N 4030 360 4040 360 {lab=VSS}
N 4040 360 4040 390 {lab=VSS}
N 4040 390 4030 390 {lab=VSS}
N 3990 360 3930 360 {lab=kickb}
N 4170 290 4170 360 {lab=fd}
N 4170 360 4190 360 {lab=fd}
N 4230 390 4230 430 {lab=k3s}
N 4230 490 4230 900 {lab=VSS}
N 4230 360 4240 360 {lab=VSS}
N 4240 360 4240 460 {lab=VSS}
N 4230 460 4240 460 {lab=VSS}
N 4240 460 4240 490 {lab=VSS}
N 4240 490 4230 490 {lab=VSS}
N 4190 460 4150 460 {lab=kickd}
N 3770 150 4530 150 {lab=K}
N 4530 150 4530 190 {lab=K}
N 4530 250 4530 330 {lab=kmid}
N 4530 390 4530 420 {lab=VS}
N 4530 420 4470 420 {lab=VS}
N 4470 420 4470 360 {lab=VS}
N 4470 360 4490 360 {lab=VS}
N 4470 420 4330 420 {lab=VS}
N 4330 420 4330 300 {lab=VS}
N 4330 300 4230 300 {lab=VS}
N 4230 300 4230 330 {lab=VS}
N 4490 220 3990 220 {lab=kickb}
N 3990 220 3990 360 {lab=kickb}
N 4530 220 4590 220 {lab=VDD}
N 4530 360 4590 360 {lab=VDD}
N 4530 290 4830 290 {lab=kmid}
N 4830 290 4830 330 {lab=kmid}
N 4830 390 4830 900 {lab=VSS}
N 4830 360 4840 360 {lab=VSS}
N 4840 360 4840 390 {lab=VSS}
N 4840 390 4830 390 {lab=VSS}
N 4790 360 4770 360 {lab=kickb}
N 5250 50 5250 0 {lab=VDD}
N 5250 80 5260 80 {lab=VDD}
N 5260 80 5260 50 {lab=VDD}
N 5260 50 5250 50 {lab=VDD}
N 5250 110 5250 190 {lab=gp}
N 5250 250 5250 330 {lab=grx}
N 5250 290 5810 290 {lab=grx}
N 5510 330 5510 290 {lab=grx}
N 5250 390 5250 900 {lab=RGND}
N 5510 390 5510 900 {lab=RGND}
N 5210 80 5170 80 {lab=SLP}
N 5210 220 5170 220 {lab=VSS}
N 5210 360 5170 360 {lab=VSS}
N 5470 360 5430 360 {lab=KICK}
N 5250 220 5260 220 {lab=VDD}
N 5260 220 5260 80 {lab=VDD}
N 5250 360 5310 360 {lab=VSS}
N 5510 360 5570 360 {lab=VSS}
N 5810 290 5810 360 {lab=grx}
N 5810 360 5830 360 {lab=grx}
N 5870 390 5870 900 {lab=RGND}
N 5870 360 5930 360 {lab=VSS}
N 5870 330 5870 260 {lab=RGX}
N 5870 260 6270 260 {lab=RGX}
N 6130 330 6130 260 {lab=RGX}
N 6090 360 6050 360 {lab=SLP}
N 6130 390 6130 440 {lab=VSS}
N 6130 360 6140 360 {lab=VSS}
N 6140 360 6140 390 {lab=VSS}
N 6140 390 6130 390 {lab=VSS}
N 5130 900 5870 900 {lab=RGND}
N 6670 50 6670 0 {lab=VDD}
N 6670 80 6680 80 {lab=VDD}
N 6680 80 6680 50 {lab=VDD}
N 6680 50 6670 50 {lab=VDD}
N 6630 80 6590 80 {lab=SLP}
N 6670 110 6670 150 {lab=VDX}
N 6670 150 6850 150 {lab=VDX}
N 7170 50 7170 0 {lab=VDD}
N 7170 80 7180 80 {lab=VDD}
N 7180 80 7180 50 {lab=VDD}
N 7180 50 7170 50 {lab=VDD}
N 7170 220 7180 220 {lab=VDD}
N 7180 220 7180 80 {lab=VDD}
N 7170 110 7170 190 {lab=vg}
N 7170 250 7170 330 {lab=VDG}
N 7170 390 7170 900 {lab=VSS}
N 7170 360 7180 360 {lab=VSS}
N 7180 360 7180 390 {lab=VSS}
N 7180 390 7170 390 {lab=VSS}
N 7130 80 7110 80 {lab=SLP}
N 7110 80 7110 360 {lab=SLP}
N 7110 360 7130 360 {lab=SLP}
N 7110 220 7130 220 {lab=SLP}
N 7050 220 7110 220 {lab=SLP}
N 7170 290 7510 290 {lab=VDG}
N 7370 350 7370 900 {lab=VSS}
N 6550 900 7370 900 {lab=VSS}
N 40 0 7170 0 {lab=VDD}
N 40 900 4830 900 {lab=VSS}
N 280 750 4770 750 {lab=kickb}
N 280 150 280 750 {lab=kickb}
N 3110 420 3110 750 {lab=kickb}
N 3610 80 3610 750 {lab=kickb}
N 3410 220 3410 750 {lab=kickb}
N 3930 360 3930 750 {lab=kickb}
N 4770 360 4770 750 {lab=kickb}
N 1300 720 4330 720 {lab=VS}
N 1300 360 1300 720 {lab=VS}
N 4330 420 4330 720 {lab=VS}
N 3170 360 3170 810 {lab=VR}
N 480 50 480 0 {lab=VDD}
N 480 80 490 80 {lab=VDD}
N 490 80 490 50 {lab=VDD}
N 490 50 480 50 {lab=VDD}
N 480 250 480 900 {lab=VSS}
N 480 220 490 220 {lab=VSS}
N 490 220 490 250 {lab=VSS}
N 490 250 480 250 {lab=VSS}
N 440 80 420 80 {lab=kickb}
N 420 80 420 220 {lab=kickb}
N 420 220 440 220 {lab=kickb}
N 280 150 420 150 {lab=kickb}
N 480 110 480 190 {lab=kickd}
N 480 150 540 150 {lab=kickd}
C {ipin.sym} 60 -120 0 0 {name=p1 lab=SLP}
C {ipin.sym} 60 150 0 0 {name=p2 lab=KICK}
C {iopin.sym} 3210 360 0 0 {name=p4 lab=VR}
C {iopin.sym} 1200 360 0 1 {name=p5 lab=VS}
C {iopin.sym} 6850 150 0 0 {name=p6 lab=VDX}
C {iopin.sym} 6270 260 0 0 {name=p7 lab=RGX}
C {iopin.sym} 7510 290 0 0 {name=p8 lab=VDG}
C {iopin.sym} 40 0 0 1 {name=p9 lab=VDD}
C {iopin.sym} 40 900 0 1 {name=p10 lab=VSS}
C {iopin.sym} 5130 900 0 1 {name=p11 lab=RGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MNK l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5230 80 0 0 {name=MP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5230 220 0 0 {name=MP2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5230 360 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5490 360 0 0 {name=MN2K l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5850 360 0 0 {name=MRX l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6110 360 0 0 {name=MRG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6650 80 0 0 {name=MHX l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7150 80 0 0 {name=MGA l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7150 220 0 0 {name=MGB l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7150 360 0 0 {name=MGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7370 320 0 0 {name=CVDG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 3 0 {name=MLP0 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 80 3 0 {name=MLP1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 80 3 0 {name=MLP2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 3 0 {name=MLP3 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 80 3 0 {name=MLP4 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 3 0 {name=MLP5 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 80 3 0 {name=MLP6 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 80 3 0 {name=MLP7 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 80 3 0 {name=MLP8 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 80 3 0 {name=MLP9 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 80 3 0 {name=MLP10 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 3 0 {name=MLP11 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 280 0 1 {name=MSS0,MSS1,MSS2,MSS3,MSS4,MSS5,MSS6,MSS7,MSS8,MSS9,MSS10,MSS11,MSS12,MSS13,MSS14,MSS15,MSS16,MSS17,MSS18,MSS19,MSS20,MSS21,MSS22,MSS23,MSS24,MSS25,MSS26,MSS27,MSS28,MSS29,MSS30,MSS31 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 280 0 0 {name=MSR l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 280 0 0 {name=MGR l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 440 0 1 {name=MCS0,MCS1,MCS2,MCS3,MCS4,MCS5,MCS6,MCS7,MCS8,MCS9,MCS10,MCS11,MCS12,MCS13,MCS14,MCS15,MCS16,MCS17,MCS18,MCS19,MCS20,MCS21,MCS22,MCS23,MCS24,MCS25,MCS26,MCS27,MCS28,MCS29,MCS30,MCS31 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 440 0 0 {name=MCR l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 80 0 0 {name=MKS l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 220 0 0 {name=MKF l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3790 360 0 1 {name=MFD l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3790 460 0 1 {name=MFDS l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 220 0 0 {name=MKD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4010 360 0 0 {name=MFDD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4810 360 0 0 {name=MKMD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4510 220 0 0 {name=MK1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4510 360 0 0 {name=MK2 l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4210 360 0 0 {name=MK3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4210 460 0 0 {name=MK3S l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3110 390 0 0 {name=CKB model=cap_cmim w=2.07e-6 l=2.07e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2930 440 0 0 {name=MVR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1150 60 0 0 {name=l1 lab=nb1}
C {lab_wire.sym} 1250 60 0 0 {name=l2 lab=nb2}
C {lab_wire.sym} 1350 60 0 0 {name=l3 lab=nb3}
C {lab_wire.sym} 1450 60 0 0 {name=l4 lab=nb4}
C {lab_wire.sym} 1550 60 0 0 {name=l5 lab=nb5}
C {lab_wire.sym} 1650 60 0 0 {name=l6 lab=nb6}
C {lab_wire.sym} 1750 60 0 0 {name=l7 lab=nb7}
C {lab_wire.sym} 1850 60 0 0 {name=l8 lab=nb8}
C {lab_wire.sym} 1950 60 0 0 {name=l9 lab=nb9}
C {lab_wire.sym} 2050 60 0 0 {name=l10 lab=nb10}
C {lab_wire.sym} 2150 60 0 0 {name=l11 lab=nb11}
C {lab_wire.sym} 2350 220 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 2170 280 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 2530 280 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 2170 440 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 2530 440 0 1 {name=l16 lab=VDD}
C {lab_wire.sym} 1950 250 0 0 {name=l17 lab=VS}
C {lab_wire.sym} 3770 410 0 0 {name=l23 lab=fds}
C {lab_pin.sym} 3710 360 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 3830 220 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 3850 460 0 1 {name=l26 lab=kickd}
C {lab_wire.sym} 3690 150 0 0 {name=l27 lab=K}
C {lab_wire.sym} 3870 290 0 0 {name=l28 lab=fd}
C {lab_wire.sym} 4230 410 0 0 {name=l29 lab=k3s}
C {lab_pin.sym} 4150 460 0 0 {name=l30 lab=kickd}
C {lab_pin.sym} 4590 220 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 4590 360 0 1 {name=l32 lab=VDD}
C {lab_wire.sym} 4650 290 0 0 {name=l33 lab=kmid}
C {lab_wire.sym} 5250 150 0 0 {name=l34 lab=gp}
C {lab_wire.sym} 5610 290 0 0 {name=l35 lab=grx}
C {lab_pin.sym} 5170 80 0 0 {name=l36 lab=SLP}
C {lab_pin.sym} 5170 220 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 5170 360 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 5430 360 0 0 {name=l39 lab=KICK}
C {lab_pin.sym} 5310 360 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 5570 360 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 5930 360 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 6050 360 0 0 {name=l45 lab=SLP}
C {lab_pin.sym} 6130 440 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 6590 80 0 0 {name=l47 lab=SLP}
C {lab_wire.sym} 7170 150 0 0 {name=l48 lab=vg}
C {lab_pin.sym} 7050 220 0 0 {name=l49 lab=SLP}
C {lab_pin.sym} 6550 900 0 0 {name=l50 lab=VSS}
C {lab_wire.sym} 340 750 0 0 {name=l51 lab=kickb}
C {lab_wire.sym} 1360 720 0 0 {name=l53 lab=VS}
C {lab_wire.sym} 1580 810 0 0 {name=l54 lab=VR}
C {lab_pin.sym} 3630 220 0 0 {name=l90 lab=VR}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 80 0 0 {name=MPKD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=MNKD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 1 {name=l60 lab=kickd}
