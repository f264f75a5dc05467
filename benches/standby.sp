standby: entry against the DC clamp of one standby row, kick, masked entry access, exit read
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice
.include macro_ic.spice
.include clampref.spice
.include stim/standby.spice
.control
set wr_singlescale
set wr_vecnames
dc vclamp 0 0.7 0.005
wrdata standby_dc.txt i(vclamp)
* The operating point stays, as the replica level VR that the kick copies is a DC level.
tran 20p 352n 0 2n
wrdata standby.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.kick) v(xdut.wlen) v(xdut.vr) v(xdut.vl1_0) v(xdut.vl2_0) v(xdut.vl1_1) v(xdut.vl2_1) v(xdut.vl1_2) v(xdut.vl2_2) v(xdut.vl1_3) v(xdut.vl2_3) v(xdut.vl1_4) v(xdut.vl2_4) v(xdut.vl1_5) v(xdut.vl2_5) v(xdut.vl1_6) v(xdut.vl2_6) v(xdut.vl1_7) v(xdut.vl2_7) v(xdut.vl1_8) v(xdut.vl2_8) v(xdut.vl1_9) v(xdut.vl2_9) v(xdut.vl1_10) v(xdut.vl2_10) v(xdut.vl1_11) v(xdut.vl2_11) v(xdut.vl1_12) v(xdut.vl2_12) v(xdut.vl1_13) v(xdut.vl2_13) v(xdut.vl1_14) v(xdut.vl2_14) v(xdut.vl1_15) v(xdut.vl2_15) v(xdut.wl3) v(xdut.wl12)
rusage all
.endc
.end
