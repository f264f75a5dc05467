access: WLEN to Q, reading 0x0000 after 0xFFFF and back, whole macro
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice
.include macro_ic.spice
.include stim/access.spice
.control
set wr_singlescale
set wr_vecnames
tran 20p 140n 0 100p
wrdata access.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wlen) v(xdut.rph) v(xdut.wl15) v(xdut.vl1_15) v(rgnd)
rusage time
.endc
.end
