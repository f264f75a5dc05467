* Column slice: column 0 with the source driver of row 0
.subckt colslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 SEL_N0 RPH WPH SLP KICK VS VDX RGX VDG PRE_N WE D SAE Q VDD VSS RGND
xcell0 BL WL0 VL1_0 VL2_0 VDD VSS bitcell5t
xcell1 BL WL1 VL1_1 VL2_1 VDD VSS bitcell5t
xcell2 BL WL2 VL1_2 VL2_2 VDD VSS bitcell5t
xcell3 BL WL3 VL1_3 VL2_3 VDD VSS bitcell5t
xcell4 BL WL4 VL1_4 VL2_4 VDD VSS bitcell5t
xcell5 BL WL5 VL1_5 VL2_5 VDD VSS bitcell5t
xcell6 BL WL6 VL1_6 VL2_6 VDD VSS bitcell5t
xcell7 BL WL7 VL1_7 VL2_7 VDD VSS bitcell5t
xcell8 BL WL8 VL1_8 VL2_8 VDD VSS bitcell5t
xcell9 BL WL9 VL1_9 VL2_9 VDD VSS bitcell5t
xcell10 BL WL10 VL1_10 VL2_10 VDD VSS bitcell5t
xcell11 BL WL11 VL1_11 VL2_11 VDD VSS bitcell5t
xcell12 BL WL12 VL1_12 VL2_12 VDD VSS bitcell5t
xcell13 BL WL13 VL1_13 VL2_13 VDD VSS bitcell5t
xcell14 BL WL14 VL1_14 VL2_14 VDD VSS bitcell5t
xcell15 BL WL15 VL1_15 VL2_15 VDD VSS bitcell5t
xio BL PRE_N WE D VDD VSS colio
xsense BL SAE Q VDD VSS sense
xsrc0 SEL_N0 RPH WPH SLP KICK VL1_0 VL2_0 VS VDX RGX VDG VDD VSS RGND rowsrc
.ends colslice
