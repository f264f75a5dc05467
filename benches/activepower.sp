activepower: a write in every cycle, then a read in every cycle, at 50 MHz, drawn column and row driver in every position
* the controller's gates; the bench's configuration gives each kit cell from its layout, extracted
.include ../build/ctrl/sram_ctrl_gates.spice
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro_buf.spice
.include bias_ic.spice
.include stim/activepower_ic.spice
.include stim/activepower.spice
.control
set wr_singlescale
set wr_vecnames
* uic and the 100 ps step bound as in rw
tran 20p 680n 0 100p uic
wrdata activepower.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(vrgnd)
rusage all
.endc
.end
