standby: entry against the DC level of the standby array, kick, masked entry access, exit read
.include ../spice/column.spice

* part 0 is the standby array at DC, part 1 the macro
.param part=0
.if (part == 0)
.include clampref.spice
.else
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice
.include macro_ic.spice
.include stim/standby.spice
.endif

.control
set wr_singlescale
set wr_vecnames
* .ic holds each reference cell in its state, a plain op finds the metastable point
tran 1p 2p
wrdata standby_ref.txt v(vsref) v(vrref) v(refvl1_0) v(refvl2_15)
alterparam part=1
reset
* The operating point stays: VR and VS start at their DC levels.
* 100 ps step bound as in rw: a Newton failure at a longer step can leave NaN that no shorter step clears (design note on the RGND stop)
tran 20p 352n 0 100p
wrdata standby.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.kick) v(xdut.wlen) v(xdut.vr) v(xdut.vl1_0) v(xdut.vl2_0) v(xdut.vl1_1) v(xdut.vl2_1) v(xdut.vl1_2) v(xdut.vl2_2) v(xdut.vl1_3) v(xdut.vl2_3) v(xdut.vl1_4) v(xdut.vl2_4) v(xdut.vl1_5) v(xdut.vl2_5) v(xdut.vl1_6) v(xdut.vl2_6) v(xdut.vl1_7) v(xdut.vl2_7) v(xdut.vl1_8) v(xdut.vl2_8) v(xdut.vl1_9) v(xdut.vl2_9) v(xdut.vl1_10) v(xdut.vl2_10) v(xdut.vl1_11) v(xdut.vl2_11) v(xdut.vl1_12) v(xdut.vl2_12) v(xdut.vl1_13) v(xdut.vl2_13) v(xdut.vl1_14) v(xdut.vl2_14) v(xdut.vl1_15) v(xdut.vl2_15) v(xdut.wl3) v(xdut.wl12)
rusage all
.endc
.end
