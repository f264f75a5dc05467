powerup: VDD ramped from 0 with reset held, then a write and a standby entry
.include ../spice/column.spice

* part 0 is the standby array at DC, part 1 the macro
.param part=0
.if (part == 0)
.include clampref.spice
.else
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include macro.spice
.include stim/powerup.spice
.include stim/powerup_grid.spice
vdd vdd 0 pwl(0 0 100n {vdd})
vdrv vdrv 0 pwl(0 0 100n {vdd})
vrgnd rgnd_src 0 {rgnd}
rrgnd rgnd_src rgnd 50
.endif

.control
set wr_singlescale
set wr_vecnames
* .ic holds each reference cell in its state, a plain op finds the metastable point
tran 1p 2p
wrdata powerup_ref.txt v(vsref) v(vrref) v(refvl1_0) v(refvl2_15)
alterparam part=1
reset
* VDD starts at 0 V, so uic (every node at 0 V) is the true state and no operating point is needed
* 200 ps step bound: a Newton failure at a longer step can leave NaN that no shorter step clears (design note on the RGND stop)
* The grid holds the step to 50 ps through the write, the entry and the exit, where 200 ps steps stopped the deck with NaN
tran 50p 372n 0 200p uic
wrdata powerup.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vr) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.vl1_0) v(xdut.vl2_0) v(xdut.vl1_1) v(xdut.vl2_1) v(xdut.vl1_2) v(xdut.vl2_2) v(xdut.vl1_3) v(xdut.vl2_3) v(xdut.vl1_4) v(xdut.vl2_4) v(xdut.vl1_5) v(xdut.vl2_5) v(xdut.vl1_6) v(xdut.vl2_6) v(xdut.vl1_7) v(xdut.vl2_7) v(xdut.vl1_8) v(xdut.vl2_8) v(xdut.vl1_9) v(xdut.vl2_9) v(xdut.vl1_10) v(xdut.vl2_10) v(xdut.vl1_11) v(xdut.vl2_11) v(xdut.vl1_12) v(xdut.vl2_12) v(xdut.vl1_13) v(xdut.vl2_13) v(xdut.vl1_14) v(xdut.vl2_14) v(xdut.vl1_15) v(xdut.vl2_15)
rusage all
.endc
.end
