* small stand-in for the standard cell SPICE views
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

.subckt sg13g2_slgcp_1 GCLK CLK GATE SCE
+ VDD VSS
XN0 GCLK CLK GATE VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 GCLK SCE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 GCLK SCE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

.subckt sg13g2_tielo L_LO VDD VSS
XN0 L_LO VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
