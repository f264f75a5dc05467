v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RGND decoupling over the macro} 40 -280 0 0 0.3 0.3 {}
C {iopin.sym} 60 -200 0 0 {name=p1 lab=RGND}
C {iopin.sym} 60 -180 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 200 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l1 lab=RGND}
C {lab_pin.sym} 240 230 0 1 {name=l2 lab=VSS}
T {C1: quarter of 3.7 pF, droop of a read-0 row under 50 mV} 300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 200 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l3 lab=RGND}
C {lab_pin.sym} 680 230 0 1 {name=l4 lab=VSS}
T {C2: quarter of 3.7 pF, droop of a read-0 row under 50 mV} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=C3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l5 lab=RGND}
C {lab_pin.sym} 1120 230 0 1 {name=l6 lab=VSS}
T {C3: quarter of 3.7 pF, droop of a read-0 row under 50 mV} 1180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=C4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l7 lab=RGND}
C {lab_pin.sym} 1560 230 0 1 {name=l8 lab=VSS}
T {C4: quarter of 3.7 pF, droop of a read-0 row under 50 mV} 1620 140 0 0 0.2 0.2 {}
