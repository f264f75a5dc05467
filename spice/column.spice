* Column: 16 cells on one bitline, precharge and write driver, sense stage
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PRE_N WE D SAE Q VDD VSS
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
* wire loads of the drawn column (extracted): bitline 17.3 fF, per cell WL 1.66 fF, VL1 1.38 fF, VL2 2.12 fF
xcbl BL VSS cparasitic C=17.3f
xcwl0 WL0 VSS cparasitic C=1.66f
xcwl1 WL1 VSS cparasitic C=1.66f
xcwl2 WL2 VSS cparasitic C=1.66f
xcwl3 WL3 VSS cparasitic C=1.66f
xcwl4 WL4 VSS cparasitic C=1.66f
xcwl5 WL5 VSS cparasitic C=1.66f
xcwl6 WL6 VSS cparasitic C=1.66f
xcwl7 WL7 VSS cparasitic C=1.66f
xcwl8 WL8 VSS cparasitic C=1.66f
xcwl9 WL9 VSS cparasitic C=1.66f
xcwl10 WL10 VSS cparasitic C=1.66f
xcwl11 WL11 VSS cparasitic C=1.66f
xcwl12 WL12 VSS cparasitic C=1.66f
xcwl13 WL13 VSS cparasitic C=1.66f
xcwl14 WL14 VSS cparasitic C=1.66f
xcwl15 WL15 VSS cparasitic C=1.66f
xcvla0 VL1_0 VSS cparasitic C=1.38f
xcvlb0 VL2_0 VSS cparasitic C=2.12f
xcvla1 VL1_1 VSS cparasitic C=1.38f
xcvlb1 VL2_1 VSS cparasitic C=2.12f
xcvla2 VL1_2 VSS cparasitic C=1.38f
xcvlb2 VL2_2 VSS cparasitic C=2.12f
xcvla3 VL1_3 VSS cparasitic C=1.38f
xcvlb3 VL2_3 VSS cparasitic C=2.12f
xcvla4 VL1_4 VSS cparasitic C=1.38f
xcvlb4 VL2_4 VSS cparasitic C=2.12f
xcvla5 VL1_5 VSS cparasitic C=1.38f
xcvlb5 VL2_5 VSS cparasitic C=2.12f
xcvla6 VL1_6 VSS cparasitic C=1.38f
xcvlb6 VL2_6 VSS cparasitic C=2.12f
xcvla7 VL1_7 VSS cparasitic C=1.38f
xcvlb7 VL2_7 VSS cparasitic C=2.12f
xcvla8 VL1_8 VSS cparasitic C=1.38f
xcvlb8 VL2_8 VSS cparasitic C=2.12f
xcvla9 VL1_9 VSS cparasitic C=1.38f
xcvlb9 VL2_9 VSS cparasitic C=2.12f
xcvla10 VL1_10 VSS cparasitic C=1.38f
xcvlb10 VL2_10 VSS cparasitic C=2.12f
xcvla11 VL1_11 VSS cparasitic C=1.38f
xcvlb11 VL2_11 VSS cparasitic C=2.12f
xcvla12 VL1_12 VSS cparasitic C=1.38f
xcvlb12 VL2_12 VSS cparasitic C=2.12f
xcvla13 VL1_13 VSS cparasitic C=1.38f
xcvlb13 VL2_13 VSS cparasitic C=2.12f
xcvla14 VL1_14 VSS cparasitic C=1.38f
xcvlb14 VL2_14 VSS cparasitic C=2.12f
xcvla15 VL1_15 VSS cparasitic C=1.38f
xcvlb15 VL2_15 VSS cparasitic C=2.12f
.ends column
