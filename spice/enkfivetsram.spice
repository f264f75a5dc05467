* enkfivetsram: 16 x 16 retention SRAM macro
.subckt enkfivetsram CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS RGND

* controller
xctrl CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WDRV PRE_N WLREQ RD WR WE SAE SLP AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 VDD VSS sram_ctrl

* timing and decode
xdelay WLREQ RD WR WE SAE SLP WLEN RPH WPH WDRV SEN KICK VDD VSS delaylines
xpredec0 AR0 AR1 PA0 PA1 PA2 PA3 VDD VSS predec
xpredec1 AR2 AR3 PB0 PB1 PB2 PB3 VDD VSS predec
xwph WPH PB0 PB1 PB2 PB3 WPH0 WPH1 WPH2 WPH3 VDD VSS wphgate
xwl0 PA0 PB0 WLEN SEL_N0 WL0 VDD VSS VDG wldrv
xwl1 PA1 PB0 WLEN SEL_N1 WL1 VDD VSS VDG wldrv
xwl2 PA2 PB0 WLEN SEL_N2 WL2 VDD VSS VDG wldrv
xwl3 PA3 PB0 WLEN SEL_N3 WL3 VDD VSS VDG wldrv
xwl4 PA0 PB1 WLEN SEL_N4 WL4 VDD VSS VDG wldrv
xwl5 PA1 PB1 WLEN SEL_N5 WL5 VDD VSS VDG wldrv
xwl6 PA2 PB1 WLEN SEL_N6 WL6 VDD VSS VDG wldrv
xwl7 PA3 PB1 WLEN SEL_N7 WL7 VDD VSS VDG wldrv
xwl8 PA0 PB2 WLEN SEL_N8 WL8 VDD VSS VDG wldrv
xwl9 PA1 PB2 WLEN SEL_N9 WL9 VDD VSS VDG wldrv
xwl10 PA2 PB2 WLEN SEL_N10 WL10 VDD VSS VDG wldrv
xwl11 PA3 PB2 WLEN SEL_N11 WL11 VDD VSS VDG wldrv
xwl12 PA0 PB3 WLEN SEL_N12 WL12 VDD VSS VDG wldrv
xwl13 PA1 PB3 WLEN SEL_N13 WL13 VDD VSS VDG wldrv
xwl14 PA2 PB3 WLEN SEL_N14 WL14 VDD VSS VDG wldrv
xwl15 PA3 PB3 WLEN SEL_N15 WL15 VDD VSS VDG wldrv

* shared source switches, standby node and kick
xsrcref SLP KICK VR VS VDX RGX VDG VDD VSS RGND srcref
* replica cells on VR, data 1 on the bitline side as the array's worst leak
xrcell0 VDD VSS VR VR VDD VSS bitcell5t
xrcell1 VDD VSS VR VR VDD VSS bitcell5t
xrcell2 VDD VSS VR VR VDD VSS bitcell5t
xrcell3 VDD VSS VR VR VDD VSS bitcell5t
xrcell4 VDD VSS VR VR VDD VSS bitcell5t
xrcell5 VDD VSS VR VR VDD VSS bitcell5t
xrcell6 VDD VSS VR VR VDD VSS bitcell5t
xrcell7 VDD VSS VR VR VDD VSS bitcell5t

* replica wordline: always selected, loaded as a row, gates the precharge
* its cells sit on the gated rail and hold 0 with VL2 high, never at the metastable point
xwld VDD VDD WLEN SEL_ND WLD VDD VSS VDG wldrv
xdcell0 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell1 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell2 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell3 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell4 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell5 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell6 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell7 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell8 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell9 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell10 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell11 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell12 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell13 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell14 VSS WLD VSS VDG VDG VSS bitcell5t
xdcell15 VSS WLD VSS VDG VDG VSS bitcell5t
xprec PRE_N WR WLD SEL_ND PREC_N VDD VSS prectl

* row source drivers, row 0 sits in the slice
xsrc1 SEL_N1 RPH WPH0 SLP KICK VL1_1 VL2_1 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc2 SEL_N2 RPH WPH0 SLP KICK VL1_2 VL2_2 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc3 SEL_N3 RPH WPH0 SLP KICK VL1_3 VL2_3 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc4 SEL_N4 RPH WPH1 SLP KICK VL1_4 VL2_4 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc5 SEL_N5 RPH WPH1 SLP KICK VL1_5 VL2_5 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc6 SEL_N6 RPH WPH1 SLP KICK VL1_6 VL2_6 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc7 SEL_N7 RPH WPH1 SLP KICK VL1_7 VL2_7 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc8 SEL_N8 RPH WPH2 SLP KICK VL1_8 VL2_8 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc9 SEL_N9 RPH WPH2 SLP KICK VL1_9 VL2_9 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc10 SEL_N10 RPH WPH2 SLP KICK VL1_10 VL2_10 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc11 SEL_N11 RPH WPH2 SLP KICK VL1_11 VL2_11 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc12 SEL_N12 RPH WPH3 SLP KICK VL1_12 VL2_12 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc13 SEL_N13 RPH WPH3 SLP KICK VL1_13 VL2_13 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc14 SEL_N14 RPH WPH3 SLP KICK VL1_14 VL2_14 VS VDX RGX VDG VDD VSS RGND rowsrc
xsrc15 SEL_N15 RPH WPH3 SLP KICK VL1_15 VL2_15 VS VDX RGX VDG VDD VSS RGND rowsrc

* array
xslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 SEL_N0 RPH WPH0 SLP KICK VS VDX RGX VDG PREC_N WDRV DR0 SEN Q0 VDD VSS RGND colslice
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR1 SEN Q1 VDD VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR2 SEN Q2 VDD VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR3 SEN Q3 VDD VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR4 SEN Q4 VDD VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR5 SEN Q5 VDD VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR6 SEN Q6 VDD VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR7 SEN Q7 VDD VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR8 SEN Q8 VDD VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR9 SEN Q9 VDD VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR10 SEN Q10 VDD VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR11 SEN Q11 VDD VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR12 SEN Q12 VDD VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR13 SEN Q13 VDD VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR14 SEN Q14 VDD VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VL1_0 VL1_1 VL1_2 VL1_3 VL1_4 VL1_5 VL1_6 VL1_7 VL1_8 VL1_9 VL1_10 VL1_11 VL1_12 VL1_13 VL1_14 VL1_15 VL2_0 VL2_1 VL2_2 VL2_3 VL2_4 VL2_5 VL2_6 VL2_7 VL2_8 VL2_9 VL2_10 VL2_11 VL2_12 VL2_13 VL2_14 VL2_15 PREC_N WDRV DR15 SEN Q15 VDD VSS column

xdecap RGND VSS rgnddecap
.ends enkfivetsram
