v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RGND decoupling over the macro} 40 -120 0 0 0.3 0.3 {}
T {C1 to C4: 25x25 um MIM each, a quarter of 3.7 pF,
droop of a read-0 row under 50 mV} 240 240 0 0 0.2 0.2 {}
N 240 70 240 0 {lab=RGND}
N 240 130 240 200 {lab=VSS}
N 500 70 500 0 {lab=RGND}
N 500 130 500 200 {lab=VSS}
N 760 70 760 0 {lab=RGND}
N 760 130 760 200 {lab=VSS}
N 1020 70 1020 0 {lab=RGND}
N 1020 130 1020 200 {lab=VSS}
N 40 0 1020 0 {lab=RGND}
N 40 200 1020 200 {lab=VSS}
C {iopin.sym} 40 0 0 1 {name=p1 lab=RGND}
C {iopin.sym} 40 200 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 100 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 100 0 0 {name=C3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 100 0 0 {name=C4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
