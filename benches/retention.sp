retention: checkerboard and inverse, 1 us of standby with the clock stopped, read back
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice
.include macro_ic.spice
.include stim/retention.spice
.control
set wr_singlescale
set wr_vecnames
tran 50p 3372n 0 200p
wrdata retention.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage time
.endc
.end
