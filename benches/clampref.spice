* One standby row on its own supplies, its sources forced by vclamp for the DC clamp.
* In standby the row sees RGX at ground and the shared write header off, here as its
* one-sixteenth share, as the replica row of the macro does.
* Each cell's high node is held at VDD, where its own PMOS would hold it, so that
* the sweep cannot settle on the metastable point.
vddref vddref 0 {vdd}
vrgref rgref 0 {rgnd}
vclamp refvl1 0 0
xrefhdr refvdx vddref vddref vddref sg13_lv_pmos w=0.75u l=0.5u
xrefrow vddref 0 0 vddref 0 0 0 0 refvl1 refvl2 refvdx 0 vddref 0 rgref rowsrc
xrefc0 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc1 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc2 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc3 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc4 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc5 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc6 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc7 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc8 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc9 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc10 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc11 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc12 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc13 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc14 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
xrefc15 vddref 0 refvl1 refvl2 vddref 0 bitcell5t
rhold_xrefc0_b xrefc0.b vddref 1
rhold_xrefc1_a xrefc1.a vddref 1
rhold_xrefc2_b xrefc2.b vddref 1
rhold_xrefc3_a xrefc3.a vddref 1
rhold_xrefc4_b xrefc4.b vddref 1
rhold_xrefc5_a xrefc5.a vddref 1
rhold_xrefc6_b xrefc6.b vddref 1
rhold_xrefc7_a xrefc7.a vddref 1
rhold_xrefc8_b xrefc8.b vddref 1
rhold_xrefc9_a xrefc9.a vddref 1
rhold_xrefc10_b xrefc10.b vddref 1
rhold_xrefc11_a xrefc11.a vddref 1
rhold_xrefc12_b xrefc12.b vddref 1
rhold_xrefc13_a xrefc13.a vddref 1
rhold_xrefc14_b xrefc14.b vddref 1
rhold_xrefc15_a xrefc15.a vddref 1
