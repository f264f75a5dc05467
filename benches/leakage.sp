leakage: column slice in standby on its own supplies, rows 1 to 15 on their own drivers
.include ../spice/colslice.spice

* supplies: slice, other row drivers and decoder, shared reference, other columns' cells
vdds vdds 0 {vdd}
vrgs rgs_src 0 {rgnd}
rrgs rgs_src rgs 50
vddr vddr 0 {vdd}
vrgr rgr_src 0 {rgnd}
rrgr rgr_src rgr 50
vddq vddq 0 {vdd}
vrgq rgq_src 0 {rgnd}
rrgq rgq_src rgq 50
vddx vddx 0 {vdd}

* control: standby entered at 5 ns with a 10 ns kick
vslp slp_src 0 pwl(0 0 5n 0 5.1n {vdd})
vkick kick_src 0 pwl(0 0 5.2n 0 5.3n {vdd} 15n {vdd} 15.1n 0)
xdrv_slp slp_src slp vddr 0 pindrv
xdrv_kick kick_src kick vddr 0 pindrv
.include pins.spice

* decoder at rest: WLEN low, so every SEL_N high and every WL low
xpredec0 0 0 pa0 pa1 pa2 pa3 vddr 0 predec
xpredec1 0 0 pb0 pb1 pb2 pb3 vddr 0 predec
xwl0 pa0 pb0 0 seln0 wl0 vddr 0 wldrv
xwl1 pa1 pb0 0 seln1 wl1 vddr 0 wldrv
xwl2 pa2 pb0 0 seln2 wl2 vddr 0 wldrv
xwl3 pa3 pb0 0 seln3 wl3 vddr 0 wldrv
xwl4 pa0 pb1 0 seln4 wl4 vddr 0 wldrv
xwl5 pa1 pb1 0 seln5 wl5 vddr 0 wldrv
xwl6 pa2 pb1 0 seln6 wl6 vddr 0 wldrv
xwl7 pa3 pb1 0 seln7 wl7 vddr 0 wldrv
xwl8 pa0 pb2 0 seln8 wl8 vddr 0 wldrv
xwl9 pa1 pb2 0 seln9 wl9 vddr 0 wldrv
xwl10 pa2 pb2 0 seln10 wl10 vddr 0 wldrv
xwl11 pa3 pb2 0 seln11 wl11 vddr 0 wldrv
xwl12 pa0 pb3 0 seln12 wl12 vddr 0 wldrv
xwl13 pa1 pb3 0 seln13 wl13 vddr 0 wldrv
xwl14 pa2 pb3 0 seln14 wl14 vddr 0 wldrv
xwl15 pa3 pb3 0 seln15 wl15 vddr 0 wldrv

* shared reference and replica row
xsrcref slp kick vr slpb k vbn vdx rgx vdxr vddq 0 rgq srcref
xreplica vddq 0 0 vddq 0 0 0 0 vr vr vdxr 0 vddq 0 rgq rowsrc
xrcell0 vddq 0 vr vr vddq 0 bitcell5t
xrcell1 vddq 0 vr vr vddq 0 bitcell5t
xrcell2 vddq 0 vr vr vddq 0 bitcell5t
xrcell3 vddq 0 vr vr vddq 0 bitcell5t
xrcell4 vddq 0 vr vr vddq 0 bitcell5t
xrcell5 vddq 0 vr vr vddq 0 bitcell5t
xrcell6 vddq 0 vr vr vddq 0 bitcell5t
xrcell7 vddq 0 vr vr vddq 0 bitcell5t
xrcell8 vddq 0 vr vr vddq 0 bitcell5t
xrcell9 vddq 0 vr vr vddq 0 bitcell5t
xrcell10 vddq 0 vr vr vddq 0 bitcell5t
xrcell11 vddq 0 vr vr vddq 0 bitcell5t
xrcell12 vddq 0 vr vr vddq 0 bitcell5t
xrcell13 vddq 0 vr vr vddq 0 bitcell5t
xrcell14 vddq 0 vr vr vddq 0 bitcell5t
xrcell15 vddq 0 vr vr vddq 0 bitcell5t

* rows 1 to 15
xsrc1 seln1 0 0 slp slpb kick k vbn vl1_1 vl2_1 vdx rgx vddr 0 rgr rowsrc
xsrc2 seln2 0 0 slp slpb kick k vbn vl1_2 vl2_2 vdx rgx vddr 0 rgr rowsrc
xsrc3 seln3 0 0 slp slpb kick k vbn vl1_3 vl2_3 vdx rgx vddr 0 rgr rowsrc
xsrc4 seln4 0 0 slp slpb kick k vbn vl1_4 vl2_4 vdx rgx vddr 0 rgr rowsrc
xsrc5 seln5 0 0 slp slpb kick k vbn vl1_5 vl2_5 vdx rgx vddr 0 rgr rowsrc
xsrc6 seln6 0 0 slp slpb kick k vbn vl1_6 vl2_6 vdx rgx vddr 0 rgr rowsrc
xsrc7 seln7 0 0 slp slpb kick k vbn vl1_7 vl2_7 vdx rgx vddr 0 rgr rowsrc
xsrc8 seln8 0 0 slp slpb kick k vbn vl1_8 vl2_8 vdx rgx vddr 0 rgr rowsrc
xsrc9 seln9 0 0 slp slpb kick k vbn vl1_9 vl2_9 vdx rgx vddr 0 rgr rowsrc
xsrc10 seln10 0 0 slp slpb kick k vbn vl1_10 vl2_10 vdx rgx vddr 0 rgr rowsrc
xsrc11 seln11 0 0 slp slpb kick k vbn vl1_11 vl2_11 vdx rgx vddr 0 rgr rowsrc
xsrc12 seln12 0 0 slp slpb kick k vbn vl1_12 vl2_12 vdx rgx vddr 0 rgr rowsrc
xsrc13 seln13 0 0 slp slpb kick k vbn vl1_13 vl2_13 vdx rgx vddr 0 rgr rowsrc
xsrc14 seln14 0 0 slp slpb kick k vbn vl1_14 vl2_14 vdx rgx vddr 0 rgr rowsrc
xsrc15 seln15 0 0 slp slpb kick k vbn vl1_15 vl2_15 vdx rgx vddr 0 rgr rowsrc

* slice: precharge on, write driver and latch idle
xslice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vl1_0 vl1_1 vl1_2 vl1_3 vl1_4 vl1_5 vl1_6 vl1_7 vl1_8 vl1_9 vl1_10 vl1_11 vl1_12 vl1_13 vl1_14 vl1_15 vl2_0 vl2_1 vl2_2 vl2_3 vl2_4 vl2_5 vl2_6 vl2_7 vl2_8 vl2_9 vl2_10 vl2_11 vl2_12 vl2_13 vl2_14 vl2_15 seln0 0 0 slp slpb kick k vbn vdx rgx 0 0 0 0 q vdds 0 rgs colslice
xqload qb q vddr vddr sg13_lv_pmos w=1u l=0.13u
xqloadn qb q 0 0 sg13_lv_nmos w=0.5u l=0.13u

* the other 15 cells of each row, bitlines precharged on their own supply
xcell0_1 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_2 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_3 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_4 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_5 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_6 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_7 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_8 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_9 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_10 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_11 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_12 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_13 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_14 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell0_15 vddx wl0 vl1_0 vl2_0 vddx 0 bitcell5t
xcell1_1 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_2 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_3 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_4 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_5 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_6 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_7 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_8 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_9 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_10 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_11 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_12 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_13 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_14 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell1_15 vddx wl1 vl1_1 vl2_1 vddx 0 bitcell5t
xcell2_1 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_2 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_3 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_4 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_5 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_6 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_7 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_8 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_9 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_10 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_11 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_12 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_13 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_14 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell2_15 vddx wl2 vl1_2 vl2_2 vddx 0 bitcell5t
xcell3_1 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_2 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_3 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_4 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_5 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_6 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_7 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_8 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_9 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_10 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_11 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_12 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_13 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_14 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell3_15 vddx wl3 vl1_3 vl2_3 vddx 0 bitcell5t
xcell4_1 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_2 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_3 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_4 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_5 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_6 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_7 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_8 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_9 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_10 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_11 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_12 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_13 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_14 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell4_15 vddx wl4 vl1_4 vl2_4 vddx 0 bitcell5t
xcell5_1 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_2 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_3 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_4 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_5 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_6 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_7 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_8 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_9 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_10 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_11 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_12 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_13 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_14 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell5_15 vddx wl5 vl1_5 vl2_5 vddx 0 bitcell5t
xcell6_1 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_2 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_3 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_4 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_5 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_6 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_7 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_8 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_9 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_10 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_11 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_12 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_13 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_14 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell6_15 vddx wl6 vl1_6 vl2_6 vddx 0 bitcell5t
xcell7_1 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_2 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_3 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_4 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_5 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_6 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_7 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_8 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_9 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_10 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_11 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_12 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_13 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_14 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell7_15 vddx wl7 vl1_7 vl2_7 vddx 0 bitcell5t
xcell8_1 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_2 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_3 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_4 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_5 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_6 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_7 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_8 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_9 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_10 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_11 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_12 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_13 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_14 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell8_15 vddx wl8 vl1_8 vl2_8 vddx 0 bitcell5t
xcell9_1 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_2 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_3 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_4 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_5 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_6 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_7 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_8 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_9 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_10 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_11 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_12 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_13 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_14 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell9_15 vddx wl9 vl1_9 vl2_9 vddx 0 bitcell5t
xcell10_1 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_2 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_3 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_4 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_5 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_6 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_7 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_8 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_9 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_10 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_11 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_12 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_13 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_14 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell10_15 vddx wl10 vl1_10 vl2_10 vddx 0 bitcell5t
xcell11_1 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_2 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_3 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_4 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_5 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_6 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_7 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_8 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_9 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_10 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_11 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_12 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_13 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_14 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell11_15 vddx wl11 vl1_11 vl2_11 vddx 0 bitcell5t
xcell12_1 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_2 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_3 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_4 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_5 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_6 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_7 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_8 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_9 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_10 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_11 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_12 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_13 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_14 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell12_15 vddx wl12 vl1_12 vl2_12 vddx 0 bitcell5t
xcell13_1 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_2 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_3 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_4 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_5 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_6 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_7 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_8 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_9 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_10 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_11 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_12 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_13 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_14 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell13_15 vddx wl13 vl1_13 vl2_13 vddx 0 bitcell5t
xcell14_1 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_2 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_3 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_4 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_5 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_6 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_7 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_8 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_9 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_10 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_11 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_12 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_13 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_14 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell14_15 vddx wl14 vl1_14 vl2_14 vddx 0 bitcell5t
xcell15_1 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_2 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_3 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_4 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_5 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_6 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_7 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_8 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_9 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_10 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_11 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_12 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_13 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_14 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t
xcell15_15 vddx wl15 vl1_15 vl2_15 vddx 0 bitcell5t

* checkerboard start states, high node of each cell
.ic v(xslice.xcell0.b)={vdd} v(xcell0_1.a)={vdd} v(xcell0_2.b)={vdd} v(xcell0_3.a)={vdd} v(xcell0_4.b)={vdd} v(xcell0_5.a)={vdd}
.ic v(xcell0_6.b)={vdd} v(xcell0_7.a)={vdd} v(xcell0_8.b)={vdd} v(xcell0_9.a)={vdd} v(xcell0_10.b)={vdd} v(xcell0_11.a)={vdd}
.ic v(xcell0_12.b)={vdd} v(xcell0_13.a)={vdd} v(xcell0_14.b)={vdd} v(xcell0_15.a)={vdd} v(xslice.xcell1.a)={vdd} v(xcell1_1.b)={vdd}
.ic v(xcell1_2.a)={vdd} v(xcell1_3.b)={vdd} v(xcell1_4.a)={vdd} v(xcell1_5.b)={vdd} v(xcell1_6.a)={vdd} v(xcell1_7.b)={vdd}
.ic v(xcell1_8.a)={vdd} v(xcell1_9.b)={vdd} v(xcell1_10.a)={vdd} v(xcell1_11.b)={vdd} v(xcell1_12.a)={vdd} v(xcell1_13.b)={vdd}
.ic v(xcell1_14.a)={vdd} v(xcell1_15.b)={vdd} v(xslice.xcell2.b)={vdd} v(xcell2_1.a)={vdd} v(xcell2_2.b)={vdd} v(xcell2_3.a)={vdd}
.ic v(xcell2_4.b)={vdd} v(xcell2_5.a)={vdd} v(xcell2_6.b)={vdd} v(xcell2_7.a)={vdd} v(xcell2_8.b)={vdd} v(xcell2_9.a)={vdd}
.ic v(xcell2_10.b)={vdd} v(xcell2_11.a)={vdd} v(xcell2_12.b)={vdd} v(xcell2_13.a)={vdd} v(xcell2_14.b)={vdd} v(xcell2_15.a)={vdd}
.ic v(xslice.xcell3.a)={vdd} v(xcell3_1.b)={vdd} v(xcell3_2.a)={vdd} v(xcell3_3.b)={vdd} v(xcell3_4.a)={vdd} v(xcell3_5.b)={vdd}
.ic v(xcell3_6.a)={vdd} v(xcell3_7.b)={vdd} v(xcell3_8.a)={vdd} v(xcell3_9.b)={vdd} v(xcell3_10.a)={vdd} v(xcell3_11.b)={vdd}
.ic v(xcell3_12.a)={vdd} v(xcell3_13.b)={vdd} v(xcell3_14.a)={vdd} v(xcell3_15.b)={vdd} v(xslice.xcell4.b)={vdd} v(xcell4_1.a)={vdd}
.ic v(xcell4_2.b)={vdd} v(xcell4_3.a)={vdd} v(xcell4_4.b)={vdd} v(xcell4_5.a)={vdd} v(xcell4_6.b)={vdd} v(xcell4_7.a)={vdd}
.ic v(xcell4_8.b)={vdd} v(xcell4_9.a)={vdd} v(xcell4_10.b)={vdd} v(xcell4_11.a)={vdd} v(xcell4_12.b)={vdd} v(xcell4_13.a)={vdd}
.ic v(xcell4_14.b)={vdd} v(xcell4_15.a)={vdd} v(xslice.xcell5.a)={vdd} v(xcell5_1.b)={vdd} v(xcell5_2.a)={vdd} v(xcell5_3.b)={vdd}
.ic v(xcell5_4.a)={vdd} v(xcell5_5.b)={vdd} v(xcell5_6.a)={vdd} v(xcell5_7.b)={vdd} v(xcell5_8.a)={vdd} v(xcell5_9.b)={vdd}
.ic v(xcell5_10.a)={vdd} v(xcell5_11.b)={vdd} v(xcell5_12.a)={vdd} v(xcell5_13.b)={vdd} v(xcell5_14.a)={vdd} v(xcell5_15.b)={vdd}
.ic v(xslice.xcell6.b)={vdd} v(xcell6_1.a)={vdd} v(xcell6_2.b)={vdd} v(xcell6_3.a)={vdd} v(xcell6_4.b)={vdd} v(xcell6_5.a)={vdd}
.ic v(xcell6_6.b)={vdd} v(xcell6_7.a)={vdd} v(xcell6_8.b)={vdd} v(xcell6_9.a)={vdd} v(xcell6_10.b)={vdd} v(xcell6_11.a)={vdd}
.ic v(xcell6_12.b)={vdd} v(xcell6_13.a)={vdd} v(xcell6_14.b)={vdd} v(xcell6_15.a)={vdd} v(xslice.xcell7.a)={vdd} v(xcell7_1.b)={vdd}
.ic v(xcell7_2.a)={vdd} v(xcell7_3.b)={vdd} v(xcell7_4.a)={vdd} v(xcell7_5.b)={vdd} v(xcell7_6.a)={vdd} v(xcell7_7.b)={vdd}
.ic v(xcell7_8.a)={vdd} v(xcell7_9.b)={vdd} v(xcell7_10.a)={vdd} v(xcell7_11.b)={vdd} v(xcell7_12.a)={vdd} v(xcell7_13.b)={vdd}
.ic v(xcell7_14.a)={vdd} v(xcell7_15.b)={vdd} v(xslice.xcell8.b)={vdd} v(xcell8_1.a)={vdd} v(xcell8_2.b)={vdd} v(xcell8_3.a)={vdd}
.ic v(xcell8_4.b)={vdd} v(xcell8_5.a)={vdd} v(xcell8_6.b)={vdd} v(xcell8_7.a)={vdd} v(xcell8_8.b)={vdd} v(xcell8_9.a)={vdd}
.ic v(xcell8_10.b)={vdd} v(xcell8_11.a)={vdd} v(xcell8_12.b)={vdd} v(xcell8_13.a)={vdd} v(xcell8_14.b)={vdd} v(xcell8_15.a)={vdd}
.ic v(xslice.xcell9.a)={vdd} v(xcell9_1.b)={vdd} v(xcell9_2.a)={vdd} v(xcell9_3.b)={vdd} v(xcell9_4.a)={vdd} v(xcell9_5.b)={vdd}
.ic v(xcell9_6.a)={vdd} v(xcell9_7.b)={vdd} v(xcell9_8.a)={vdd} v(xcell9_9.b)={vdd} v(xcell9_10.a)={vdd} v(xcell9_11.b)={vdd}
.ic v(xcell9_12.a)={vdd} v(xcell9_13.b)={vdd} v(xcell9_14.a)={vdd} v(xcell9_15.b)={vdd} v(xslice.xcell10.b)={vdd} v(xcell10_1.a)={vdd}
.ic v(xcell10_2.b)={vdd} v(xcell10_3.a)={vdd} v(xcell10_4.b)={vdd} v(xcell10_5.a)={vdd} v(xcell10_6.b)={vdd} v(xcell10_7.a)={vdd}
.ic v(xcell10_8.b)={vdd} v(xcell10_9.a)={vdd} v(xcell10_10.b)={vdd} v(xcell10_11.a)={vdd} v(xcell10_12.b)={vdd} v(xcell10_13.a)={vdd}
.ic v(xcell10_14.b)={vdd} v(xcell10_15.a)={vdd} v(xslice.xcell11.a)={vdd} v(xcell11_1.b)={vdd} v(xcell11_2.a)={vdd} v(xcell11_3.b)={vdd}
.ic v(xcell11_4.a)={vdd} v(xcell11_5.b)={vdd} v(xcell11_6.a)={vdd} v(xcell11_7.b)={vdd} v(xcell11_8.a)={vdd} v(xcell11_9.b)={vdd}
.ic v(xcell11_10.a)={vdd} v(xcell11_11.b)={vdd} v(xcell11_12.a)={vdd} v(xcell11_13.b)={vdd} v(xcell11_14.a)={vdd} v(xcell11_15.b)={vdd}
.ic v(xslice.xcell12.b)={vdd} v(xcell12_1.a)={vdd} v(xcell12_2.b)={vdd} v(xcell12_3.a)={vdd} v(xcell12_4.b)={vdd} v(xcell12_5.a)={vdd}
.ic v(xcell12_6.b)={vdd} v(xcell12_7.a)={vdd} v(xcell12_8.b)={vdd} v(xcell12_9.a)={vdd} v(xcell12_10.b)={vdd} v(xcell12_11.a)={vdd}
.ic v(xcell12_12.b)={vdd} v(xcell12_13.a)={vdd} v(xcell12_14.b)={vdd} v(xcell12_15.a)={vdd} v(xslice.xcell13.a)={vdd} v(xcell13_1.b)={vdd}
.ic v(xcell13_2.a)={vdd} v(xcell13_3.b)={vdd} v(xcell13_4.a)={vdd} v(xcell13_5.b)={vdd} v(xcell13_6.a)={vdd} v(xcell13_7.b)={vdd}
.ic v(xcell13_8.a)={vdd} v(xcell13_9.b)={vdd} v(xcell13_10.a)={vdd} v(xcell13_11.b)={vdd} v(xcell13_12.a)={vdd} v(xcell13_13.b)={vdd}
.ic v(xcell13_14.a)={vdd} v(xcell13_15.b)={vdd} v(xslice.xcell14.b)={vdd} v(xcell14_1.a)={vdd} v(xcell14_2.b)={vdd} v(xcell14_3.a)={vdd}
.ic v(xcell14_4.b)={vdd} v(xcell14_5.a)={vdd} v(xcell14_6.b)={vdd} v(xcell14_7.a)={vdd} v(xcell14_8.b)={vdd} v(xcell14_9.a)={vdd}
.ic v(xcell14_10.b)={vdd} v(xcell14_11.a)={vdd} v(xcell14_12.b)={vdd} v(xcell14_13.a)={vdd} v(xcell14_14.b)={vdd} v(xcell14_15.a)={vdd}
.ic v(xslice.xcell15.a)={vdd} v(xcell15_1.b)={vdd} v(xcell15_2.a)={vdd} v(xcell15_3.b)={vdd} v(xcell15_4.a)={vdd} v(xcell15_5.b)={vdd}
.ic v(xcell15_6.a)={vdd} v(xcell15_7.b)={vdd} v(xcell15_8.a)={vdd} v(xcell15_9.b)={vdd} v(xcell15_10.a)={vdd} v(xcell15_11.b)={vdd}
.ic v(xcell15_12.a)={vdd} v(xcell15_13.b)={vdd} v(xcell15_14.a)={vdd} v(xcell15_15.b)={vdd} v(xrcell0.b)={vdd} v(xrcell1.a)={vdd}
.ic v(xrcell2.b)={vdd} v(xrcell3.a)={vdd} v(xrcell4.b)={vdd} v(xrcell5.a)={vdd} v(xrcell6.b)={vdd} v(xrcell7.a)={vdd}
.ic v(xrcell8.b)={vdd} v(xrcell9.a)={vdd} v(xrcell10.b)={vdd} v(xrcell11.a)={vdd} v(xrcell12.b)={vdd} v(xrcell13.a)={vdd}
.ic v(xrcell14.b)={vdd} v(xrcell15.a)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 100p 2u 0 20n
wrdata leakage.txt i(vdds) i(vrgs) i(vddq) i(vrgq) i(vddr) i(vrgr) i(vddx) v(vl1_0) v(vl2_0) v(vl1_8) v(vr) v(xslice.xcell0.a) v(xslice.xcell0.b) v(xslice.xcell1.a) v(xslice.xcell1.b) v(xslice.xcell2.a) v(xslice.xcell2.b) v(xslice.xcell3.a) v(xslice.xcell3.b) v(xslice.xcell4.a) v(xslice.xcell4.b) v(xslice.xcell5.a) v(xslice.xcell5.b) v(xslice.xcell6.a) v(xslice.xcell6.b) v(xslice.xcell7.a) v(xslice.xcell7.b) v(xslice.xcell8.a) v(xslice.xcell8.b) v(xslice.xcell9.a) v(xslice.xcell9.b) v(xslice.xcell10.a) v(xslice.xcell10.b) v(xslice.xcell11.a) v(xslice.xcell11.b) v(xslice.xcell12.a) v(xslice.xcell12.b) v(xslice.xcell13.a) v(xslice.xcell13.b) v(xslice.xcell14.a) v(xslice.xcell14.b) v(xslice.xcell15.a) v(xslice.xcell15.b)
rusage time
.endc
.end
