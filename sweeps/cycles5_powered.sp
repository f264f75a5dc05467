cycles5_powered: benches/cycles5.sp with the macro's supplies, which that deck does not include
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include ../benches/supplies.spice
.include ../benches/macro.spice
.include ../benches/stim/cycles5.spice
.control
set wr_singlescale
set wr_vecnames
tran 20p 100n 0 200p
wrdata cycles5.txt v(clk) v(q0) v(q15) v(xdut.wl0) v(xdut.wl15) v(xdut.vl1_0) v(xdut.vl2_0) v(xdut.wlen) v(xdut.xslice.bl)
meas tran q0_end find v(q0) at=89.5n
meas tran q15_end find v(q15) at=99.5n
rusage time
.endc
.end
