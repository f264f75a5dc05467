rw: write and read back at 50 MHz, whole macro with its controller
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice
.include macro_ic.spice
.include stim/rw.spice
.control
set wr_singlescale
set wr_vecnames
tran 20p 292n 0 200p
wrdata rw.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(vrgnd) v(xdut.wph) v(xdut.wl0) v(xdut.wl15) v(xdut.wl5) v(xdut.wl10) v(xdut.vl1_0) v(xdut.vl1_15) v(xdut.vl1_5) v(xdut.vl1_10)
rusage time
.endc
.end
