v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row source driver: VL1 and VL2 of one row} 40 -260 0 0 0.3 0.3 {}
T {select} 160 -160 0 0 0.25 0.25 {}
T {MPS1: 0.6/0.13, MNS1, MNS2: 0.3/0.13,
select NOR of SEL_N and SLP,
near minimum} 560 12 0 0 0.2 0.2 {}
T {read NAND} 820 -160 0 0 0.25 0.25 {}
T {MPR1: 0.5/0.13, MPR2: 0.8/0.13,
read NAND r1n, wide P
so r1n rises fast} 1170 12 0 0 0.2 0.2 {}
T {MNR1, MNR2: 0.3/0.13,
read NAND r1n} 1170 240 0 0 0.2 0.2 {}
T {read switch input} 1420 -160 0 0 0.25 0.25 {}
T {MPA1, MPA2: 0.6/0.13,
AOI for read switch input ir1} 1770 12 0 0 0.2 0.2 {}
T {MNA1, MNA2: 0.4/0.13,
MNA3: 0.3/0.13, forces
ir1 to 0 in standby} 1990 240 0 0 0.2 0.2 {}
T {write NAND} 2180 -160 0 0 0.25 0.25 {}
T {MPW1, MPW2, MNW1, MNW2:
0.5/0.13, 0.3/0.13,
write NAND w1n} 2530 12 0 0 0.2 0.2 {}
T {VL2 switch input} 2780 -160 0 0 0.25 0.25 {}
T {MPB1, MPB2: 0.4/0.13,
AOI for switch input ir2} 3130 12 0 0 0.2 0.2 {}
T {MNB1 to MNB3: 0.3/0.13,
MNB3 forces ir2
to 0 in standby} 3350 240 0 0 0.2 0.2 {}
T {hold inputs} 3540 -160 0 0 0.25 0.25 {}
T {MPC1, MPC2: 0.8/0.13,
hold AOI ih1, on while
both phases are off} 3890 12 0 0 0.2 0.2 {}
T {MNC1, MNC2: 1.0/0.13,
fast ih1 fall, hold on before
the read switch opens
MNC3: 0.3/0.13} 4110 240 0 0 0.2 0.2 {}
T {MPD1: 0.6/0.13, MND1, MND2:
0.3/0.13, hold NOR ih2} 4820 12 0 0 0.2 0.2 {}
T {switch gate drivers between VDG and RGND} 5200 -160 0 0 0.25 0.25 {}
T {MP7 to MP10, MN7 to MN10: gate drivers between VDG and RGND. The switch gates go
down to RGND at -0.2 V, which cuts the switches in standby. P from VDG so that no oxide
holds more than VDD in standby. MK7 to MK10: kick pull-downs to RGND during KICK.} 5200 -120 0 0 0.2 0.2 {}
T {MP7: 1.2/0.13
MN7: 0.3/0.13, slow gr1 fall,
read switch opens after the hold
MK7: 0.3/0.13} 5380 330 0 0 0.2 0.2 {}
T {MP8: 0.6/0.13
MN8: 0.3/0.13
MK8: 0.3/0.13} 5980 330 0 0 0.2 0.2 {}
T {MP9: 2.0/0.13
MN9: 1.0/0.13
MK9: 0.5/0.13} 6580 330 0 0 0.2 0.2 {}
T {MP10: 0.6/0.13
MN10: 0.3/0.13
MK10: 0.3/0.13} 7180 330 0 0 0.2 0.2 {}
T {VL1 switches} 7700 -160 0 0 0.25 0.25 {}
T {MW1: 6/0.13, PMOS write
assist to VDX} 7910 20 0 0 0.2 0.2 {}
T {MR1: 10/0.13, read
switch to RGX} 8070 320 0 0 0.2 0.2 {}
T {MH1: 12/0.13, holds VL1
to ground, the read current
of 16 read-0 cells} 8310 320 0 0 0.2 0.2 {}
T {MT1: 1/0.13, standby
tie to the shared
node VS} 8550 320 0 0 0.2 0.2 {}
T {VL2 switches} 9100 -160 0 0 0.25 0.25 {}
T {MR2, MH2: 3/0.13, VL2 read switch and
hold, VL2 carries no
read current} 9270 320 0 0 0.2 0.2 {}
T {MT2: 1/0.13, standby
tie to VS} 9750 320 0 0 0.2 0.2 {}
N 260 50 260 0 {lab=VDG}
N 260 80 320 80 {lab=VDD}
N 260 250 260 720 {lab=VSS}
N 260 220 270 220 {lab=VSS}
N 270 220 270 250 {lab=VSS}
N 270 250 260 250 {lab=VSS}
N 220 80 200 80 {lab=SEL_N}
N 200 80 200 220 {lab=SEL_N}
N 200 220 220 220 {lab=SEL_N}
N 260 110 260 190 {lab=sel}
N 460 250 460 720 {lab=VSS}
N 460 220 470 220 {lab=VSS}
N 470 220 470 250 {lab=VSS}
N 470 250 460 250 {lab=VSS}
N 460 190 460 150 {lab=sel}
N 380 220 420 220 {lab=SLP}
N 260 150 520 150 {lab=sel}
N 920 50 920 0 {lab=VDG}
N 920 80 980 80 {lab=VDD}
N 1080 50 1080 0 {lab=VDG}
N 1080 80 1140 80 {lab=VDD}
N 1080 350 1080 720 {lab=VSS}
N 1080 320 1090 320 {lab=VSS}
N 1090 320 1090 350 {lab=VSS}
N 1090 350 1080 350 {lab=VSS}
N 1080 220 1090 220 {lab=VSS}
N 1090 220 1090 320 {lab=VSS}
N 920 110 920 150 {lab=r1n}
N 920 150 1080 150 {lab=r1n}
N 1080 110 1080 190 {lab=r1n}
N 1080 250 1080 290 {lab=nr}
N 1040 80 1020 80 {lab=sel}
N 1020 80 1020 220 {lab=sel}
N 880 80 860 80 {lab=RPH}
N 860 80 860 320 {lab=RPH}
N 860 320 1040 320 {lab=RPH}
N 820 220 1040 220 {lab=sel}
N 1080 150 1140 150 {lab=r1n}
N 1520 50 1520 0 {lab=VDG}
N 1520 80 1580 80 {lab=VDD}
N 1680 50 1680 0 {lab=VDG}
N 1680 80 1740 80 {lab=VDD}
N 1680 350 1680 720 {lab=VSS}
N 1680 320 1690 320 {lab=VSS}
N 1690 320 1690 350 {lab=VSS}
N 1690 350 1680 350 {lab=VSS}
N 1680 220 1690 220 {lab=VSS}
N 1690 220 1690 320 {lab=VSS}
N 1520 110 1520 150 {lab=ir1}
N 1520 150 1680 150 {lab=ir1}
N 1680 110 1680 190 {lab=ir1}
N 1680 250 1680 290 {lab=na}
N 1640 80 1620 80 {lab=sel}
N 1620 80 1620 220 {lab=sel}
N 1480 80 1460 80 {lab=RPH}
N 1460 80 1460 320 {lab=RPH}
N 1460 320 1640 320 {lab=RPH}
N 1420 220 1640 220 {lab=sel}
N 1880 250 1880 720 {lab=VSS}
N 1880 220 1890 220 {lab=VSS}
N 1890 220 1890 250 {lab=VSS}
N 1890 250 1880 250 {lab=VSS}
N 1880 190 1880 150 {lab=ir1}
N 1800 220 1840 220 {lab=SLP}
N 1680 150 1940 150 {lab=ir1}
N 2280 50 2280 0 {lab=VDG}
N 2280 80 2340 80 {lab=VDD}
N 2440 50 2440 0 {lab=VDG}
N 2440 80 2500 80 {lab=VDD}
N 2440 350 2440 720 {lab=VSS}
N 2440 320 2450 320 {lab=VSS}
N 2450 320 2450 350 {lab=VSS}
N 2450 350 2440 350 {lab=VSS}
N 2440 220 2450 220 {lab=VSS}
N 2450 220 2450 320 {lab=VSS}
N 2280 110 2280 150 {lab=w1n}
N 2280 150 2440 150 {lab=w1n}
N 2440 110 2440 190 {lab=w1n}
N 2440 250 2440 290 {lab=nw}
N 2400 80 2380 80 {lab=sel}
N 2380 80 2380 220 {lab=sel}
N 2240 80 2220 80 {lab=WPH}
N 2220 80 2220 320 {lab=WPH}
N 2220 320 2400 320 {lab=WPH}
N 2180 220 2400 220 {lab=sel}
N 2440 150 2500 150 {lab=w1n}
N 2880 50 2880 0 {lab=VDG}
N 2880 80 2940 80 {lab=VDD}
N 3040 50 3040 0 {lab=VDG}
N 3040 80 3100 80 {lab=VDD}
N 3040 350 3040 720 {lab=VSS}
N 3040 320 3050 320 {lab=VSS}
N 3050 320 3050 350 {lab=VSS}
N 3050 350 3040 350 {lab=VSS}
N 3040 220 3050 220 {lab=VSS}
N 3050 220 3050 320 {lab=VSS}
N 2880 110 2880 150 {lab=ir2}
N 2880 150 3040 150 {lab=ir2}
N 3040 110 3040 190 {lab=ir2}
N 3040 250 3040 290 {lab=nb}
N 3000 80 2980 80 {lab=sel}
N 2980 80 2980 220 {lab=sel}
N 2840 80 2820 80 {lab=WPH}
N 2820 80 2820 320 {lab=WPH}
N 2820 320 3000 320 {lab=WPH}
N 2780 220 3000 220 {lab=sel}
N 3240 250 3240 720 {lab=VSS}
N 3240 220 3250 220 {lab=VSS}
N 3250 220 3250 250 {lab=VSS}
N 3250 250 3240 250 {lab=VSS}
N 3240 190 3240 150 {lab=ir2}
N 3160 220 3200 220 {lab=SLP}
N 3040 150 3300 150 {lab=ir2}
N 3640 50 3640 0 {lab=VDG}
N 3640 80 3700 80 {lab=VDD}
N 3800 50 3800 0 {lab=VDG}
N 3800 80 3860 80 {lab=VDD}
N 3800 350 3800 720 {lab=VSS}
N 3800 320 3810 320 {lab=VSS}
N 3810 320 3810 350 {lab=VSS}
N 3810 350 3800 350 {lab=VSS}
N 3800 220 3810 220 {lab=VSS}
N 3810 220 3810 320 {lab=VSS}
N 3640 110 3640 150 {lab=ih1}
N 3640 150 3800 150 {lab=ih1}
N 3800 110 3800 190 {lab=ih1}
N 3800 250 3800 290 {lab=nc}
N 3760 80 3740 80 {lab=r1n}
N 3740 80 3740 220 {lab=r1n}
N 3600 80 3580 80 {lab=w1n}
N 3580 80 3580 320 {lab=w1n}
N 3580 320 3760 320 {lab=w1n}
N 3540 220 3760 220 {lab=r1n}
N 4000 250 4000 720 {lab=VSS}
N 4000 220 4010 220 {lab=VSS}
N 4010 220 4010 250 {lab=VSS}
N 4010 250 4000 250 {lab=VSS}
N 4000 190 4000 150 {lab=ih1}
N 3920 220 3960 220 {lab=SLP}
N 3800 150 4060 150 {lab=ih1}
N 4520 50 4520 0 {lab=VDG}
N 4520 80 4580 80 {lab=VDD}
N 4520 250 4520 720 {lab=VSS}
N 4520 220 4530 220 {lab=VSS}
N 4530 220 4530 250 {lab=VSS}
N 4530 250 4520 250 {lab=VSS}
N 4480 80 4460 80 {lab=w1n}
N 4460 80 4460 220 {lab=w1n}
N 4460 220 4480 220 {lab=w1n}
N 4520 110 4520 190 {lab=ih2}
N 4720 250 4720 720 {lab=VSS}
N 4720 220 4730 220 {lab=VSS}
N 4730 220 4730 250 {lab=VSS}
N 4730 250 4720 250 {lab=VSS}
N 4720 190 4720 150 {lab=ih2}
N 4640 220 4680 220 {lab=SLP}
N 4520 150 4780 150 {lab=ih2}
N 5320 50 5320 0 {lab=VDG}
N 5320 80 5380 80 {lab=VDD}
N 5320 250 5320 720 {lab=RGND}
N 5320 220 5380 220 {lab=VSS}
N 5280 80 5260 80 {lab=ir1}
N 5260 80 5260 220 {lab=ir1}
N 5260 220 5280 220 {lab=ir1}
N 5320 110 5320 190 {lab=gr1}
N 5580 250 5580 720 {lab=RGND}
N 5580 220 5640 220 {lab=VSS}
N 5580 190 5580 150 {lab=gr1}
N 5500 220 5540 220 {lab=KICK}
N 5320 150 5720 150 {lab=gr1}
N 5920 50 5920 0 {lab=VDG}
N 5920 80 5980 80 {lab=VDD}
N 5920 250 5920 720 {lab=RGND}
N 5920 220 5980 220 {lab=VSS}
N 5880 80 5860 80 {lab=ir2}
N 5860 80 5860 220 {lab=ir2}
N 5860 220 5880 220 {lab=ir2}
N 5920 110 5920 190 {lab=gr2}
N 6180 250 6180 720 {lab=RGND}
N 6180 220 6240 220 {lab=VSS}
N 6180 190 6180 150 {lab=gr2}
N 6100 220 6140 220 {lab=KICK}
N 5920 150 6320 150 {lab=gr2}
N 6520 50 6520 0 {lab=VDG}
N 6520 80 6580 80 {lab=VDD}
N 6520 250 6520 720 {lab=RGND}
N 6520 220 6580 220 {lab=VSS}
N 6480 80 6460 80 {lab=ih1}
N 6460 80 6460 220 {lab=ih1}
N 6460 220 6480 220 {lab=ih1}
N 6520 110 6520 190 {lab=gh1}
N 6780 250 6780 720 {lab=RGND}
N 6780 220 6840 220 {lab=VSS}
N 6780 190 6780 150 {lab=gh1}
N 6700 220 6740 220 {lab=KICK}
N 6520 150 6920 150 {lab=gh1}
N 7120 50 7120 0 {lab=VDG}
N 7120 80 7180 80 {lab=VDD}
N 7120 250 7120 720 {lab=RGND}
N 7120 220 7180 220 {lab=VSS}
N 7080 80 7060 80 {lab=ih2}
N 7060 80 7060 220 {lab=ih2}
N 7060 220 7080 220 {lab=ih2}
N 7120 110 7120 190 {lab=gh2}
N 7380 250 7380 720 {lab=RGND}
N 7380 220 7440 220 {lab=VSS}
N 7380 190 7380 150 {lab=gh2}
N 7300 220 7340 220 {lab=KICK}
N 7120 150 7520 150 {lab=gh2}
N 5180 720 7380 720 {lab=RGND}
N 7820 50 7820 20 {lab=VDX}
N 7820 20 7740 20 {lab=VDX}
N 7820 80 7880 80 {lab=VDD}
N 7780 80 7760 80 {lab=w1n}
N 7820 110 7820 150 {lab=VL1}
N 7820 150 8760 150 {lab=VL1}
N 8060 190 8060 150 {lab=VL1}
N 8060 220 8120 220 {lab=VSS}
N 8000 220 8020 220 {lab=gr1}
N 8060 250 8060 300 {lab=RGX}
N 8300 190 8300 150 {lab=VL1}
N 8300 220 8360 220 {lab=VSS}
N 8240 220 8260 220 {lab=gh1}
N 8300 250 8300 720 {lab=VSS}
N 8540 190 8540 150 {lab=VL1}
N 8540 220 8600 220 {lab=VSS}
N 8460 220 8500 220 {lab=SLP}
N 8540 250 8540 300 {lab=VS}
N 9260 150 9960 150 {lab=VL2}
N 9260 190 9260 150 {lab=VL2}
N 9260 220 9320 220 {lab=VSS}
N 9200 220 9220 220 {lab=gr2}
N 9260 250 9260 300 {lab=RGX}
N 9500 190 9500 150 {lab=VL2}
N 9500 220 9560 220 {lab=VSS}
N 9440 220 9460 220 {lab=gh2}
N 9500 250 9500 720 {lab=VSS}
N 9740 190 9740 150 {lab=VL2}
N 9740 220 9800 220 {lab=VSS}
N 9660 220 9700 220 {lab=SLP}
N 9740 250 9740 300 {lab=VS}
N 40 0 7120 0 {lab=VDG}
N 40 720 4900 720 {lab=VSS}
N 8200 720 9500 720 {lab=VSS}
N 60 420 200 420 {lab=SEL_N}
N 200 220 200 420 {lab=SEL_N}
N 520 420 2780 420 {lab=sel}
N 520 150 520 420 {lab=sel}
N 820 220 820 420 {lab=sel}
N 1420 220 1420 420 {lab=sel}
N 2180 220 2180 420 {lab=sel}
N 2780 220 2780 420 {lab=sel}
N 60 450 1460 450 {lab=RPH}
N 860 320 860 450 {lab=RPH}
N 1460 320 1460 450 {lab=RPH}
N 1140 510 3540 510 {lab=r1n}
N 1140 150 1140 510 {lab=r1n}
N 3540 220 3540 510 {lab=r1n}
N 1940 450 5260 450 {lab=ir1}
N 1940 150 1940 450 {lab=ir1}
N 5260 220 5260 450 {lab=ir1}
N 60 480 2820 480 {lab=WPH}
N 2220 320 2220 480 {lab=WPH}
N 2820 320 2820 480 {lab=WPH}
N 2500 540 7760 540 {lab=w1n}
N 2500 150 2500 540 {lab=w1n}
N 3580 320 3580 540 {lab=w1n}
N 4460 220 4460 540 {lab=w1n}
N 7760 80 7760 540 {lab=w1n}
N 3300 420 5860 420 {lab=ir2}
N 3300 150 3300 420 {lab=ir2}
N 5860 220 5860 420 {lab=ir2}
N 4060 480 6460 480 {lab=ih1}
N 4060 150 4060 480 {lab=ih1}
N 6460 220 6460 480 {lab=ih1}
N 4780 510 7060 510 {lab=ih2}
N 4780 150 4780 510 {lab=ih2}
N 7060 220 7060 510 {lab=ih2}
N 5720 450 8000 450 {lab=gr1}
N 5720 150 5720 450 {lab=gr1}
N 8000 220 8000 450 {lab=gr1}
N 6320 420 9200 420 {lab=gr2}
N 6320 150 6320 420 {lab=gr2}
N 9200 220 9200 420 {lab=gr2}
N 6920 480 8240 480 {lab=gh1}
N 6920 150 6920 480 {lab=gh1}
N 8240 220 8240 480 {lab=gh1}
N 7520 510 9440 510 {lab=gh2}
N 7520 150 7520 510 {lab=gh2}
N 9440 220 9440 510 {lab=gh2}
C {ipin.sym} 60 420 0 0 {name=p1 lab=SEL_N}
C {ipin.sym} 60 450 0 0 {name=p2 lab=RPH}
C {ipin.sym} 60 480 0 0 {name=p3 lab=WPH}
C {ipin.sym} 60 -120 0 0 {name=p4 lab=SLP}
C {ipin.sym} 60 -90 0 0 {name=p5 lab=KICK}
C {iopin.sym} 8760 150 0 0 {name=p6 lab=VL1}
C {iopin.sym} 9960 150 0 0 {name=p7 lab=VL2}
C {iopin.sym} 8540 300 0 1 {name=p8 lab=VS}
C {iopin.sym} 7740 20 0 1 {name=p9 lab=VDX}
C {iopin.sym} 8060 300 0 1 {name=p10 lab=RGX}
C {iopin.sym} 40 0 0 1 {name=p11 lab=VDG}
C {iopin.sym} 60 -60 0 1 {name=p12 lab=VDD}
C {iopin.sym} 40 720 0 1 {name=p13 lab=VSS}
C {iopin.sym} 5180 720 0 1 {name=p14 lab=RGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 80 0 0 {name=MPS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 220 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 220 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 80 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 80 0 0 {name=MPR2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 220 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 320 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 80 0 0 {name=MPW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 80 0 0 {name=MPW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 220 0 0 {name=MNW1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 320 0 0 {name=MNW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 80 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 80 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 220 0 0 {name=MNA1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 320 0 0 {name=MNA2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 220 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 80 0 0 {name=MPB1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 80 0 0 {name=MPB2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 220 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 320 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 220 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 80 0 0 {name=MPC1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 80 0 0 {name=MPC2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 220 0 0 {name=MNC1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 320 0 0 {name=MNC2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 220 0 0 {name=MNC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 80 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 220 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 220 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 80 0 0 {name=MP7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 220 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 80 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 220 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 80 0 0 {name=MP9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 220 0 0 {name=MN9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 80 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 220 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5560 220 0 0 {name=MK7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 220 0 0 {name=MK8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6760 220 0 0 {name=MK9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7360 220 0 0 {name=MK10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8280 220 0 0 {name=MH1 l=0.13u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8040 220 0 0 {name=MR1 l=0.13u w=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 80 0 0 {name=MW1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9480 220 0 0 {name=MH2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9240 220 0 0 {name=MR2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8520 220 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9720 220 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 380 220 0 0 {name=l2 lab=SLP}
C {lab_wire.sym} 360 150 0 0 {name=l3 lab=sel}
C {lab_pin.sym} 980 80 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 1140 80 0 1 {name=l5 lab=VDD}
C {lab_wire.sym} 1080 270 0 0 {name=l6 lab=nr}
C {lab_wire.sym} 1100 150 0 0 {name=l7 lab=r1n}
C {lab_pin.sym} 1580 80 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 1740 80 0 1 {name=l9 lab=VDD}
C {lab_wire.sym} 1680 270 0 0 {name=l10 lab=na}
C {lab_pin.sym} 1800 220 0 0 {name=l11 lab=SLP}
C {lab_wire.sym} 1920 150 0 0 {name=l12 lab=ir1}
C {lab_pin.sym} 2340 80 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 2500 80 0 1 {name=l14 lab=VDD}
C {lab_wire.sym} 2440 270 0 0 {name=l15 lab=nw}
C {lab_wire.sym} 2460 150 0 0 {name=l16 lab=w1n}
C {lab_pin.sym} 2940 80 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 3100 80 0 1 {name=l18 lab=VDD}
C {lab_wire.sym} 3040 270 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 3160 220 0 0 {name=l20 lab=SLP}
C {lab_wire.sym} 3280 150 0 0 {name=l21 lab=ir2}
C {lab_pin.sym} 3700 80 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 3860 80 0 1 {name=l23 lab=VDD}
C {lab_wire.sym} 3800 270 0 0 {name=l24 lab=nc}
C {lab_pin.sym} 3920 220 0 0 {name=l25 lab=SLP}
C {lab_wire.sym} 4040 150 0 0 {name=l26 lab=ih1}
C {lab_pin.sym} 4580 80 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 4640 220 0 0 {name=l28 lab=SLP}
C {lab_wire.sym} 4760 150 0 0 {name=l29 lab=ih2}
C {lab_pin.sym} 5380 80 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 5380 220 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 5640 220 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 5500 220 0 0 {name=l33 lab=KICK}
C {lab_wire.sym} 5680 150 0 0 {name=l34 lab=gr1}
C {lab_pin.sym} 5980 80 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 5980 220 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 6240 220 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 6100 220 0 0 {name=l38 lab=KICK}
C {lab_wire.sym} 6280 150 0 0 {name=l39 lab=gr2}
C {lab_pin.sym} 6580 80 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 6580 220 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 6840 220 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 6700 220 0 0 {name=l43 lab=KICK}
C {lab_wire.sym} 6880 150 0 0 {name=l44 lab=gh1}
C {lab_pin.sym} 7180 80 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 7180 220 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 7440 220 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 7300 220 0 0 {name=l48 lab=KICK}
C {lab_wire.sym} 7480 150 0 0 {name=l49 lab=gh2}
C {lab_pin.sym} 7880 80 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 8120 220 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 8360 220 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 8600 220 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 8460 220 0 0 {name=l54 lab=SLP}
C {lab_pin.sym} 9320 220 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 9260 300 0 0 {name=l56 lab=RGX}
C {lab_pin.sym} 9560 220 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 9800 220 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 9660 220 0 0 {name=l59 lab=SLP}
C {lab_pin.sym} 9740 300 0 0 {name=l60 lab=VS}
C {lab_pin.sym} 8200 720 0 0 {name=l61 lab=VSS}
C {lab_wire.sym} 580 420 0 0 {name=l62 lab=sel}
C {lab_wire.sym} 1200 510 0 0 {name=l63 lab=r1n}
C {lab_wire.sym} 2000 450 0 0 {name=l64 lab=ir1}
C {lab_wire.sym} 2560 540 0 0 {name=l65 lab=w1n}
C {lab_wire.sym} 3360 420 0 0 {name=l66 lab=ir2}
C {lab_wire.sym} 4120 480 0 0 {name=l67 lab=ih1}
C {lab_wire.sym} 4840 510 0 0 {name=l68 lab=ih2}
C {lab_wire.sym} 5780 450 0 0 {name=l69 lab=gr1}
C {lab_wire.sym} 6380 420 0 0 {name=l70 lab=gr2}
C {lab_wire.sym} 6980 480 0 0 {name=l71 lab=gh1}
C {lab_wire.sym} 7580 510 0 0 {name=l72 lab=gh2}
