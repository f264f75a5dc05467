cycles5: five cycles of the whole macro, for CPU planning
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice
.include macro_ic.spice
.include bias_ic.spice
.include stim/cycles5.spice
.control
set wr_singlescale
set wr_vecnames
* started as rw is, from its .ic states with reset held (uic)
tran 20p 100n 0 200p uic
wrdata cycles5.txt v(clk) v(q0) v(q15) v(xdut.wl0) v(xdut.wl15) v(xdut.vl1_0) v(xdut.vl2_0) v(xdut.wlen) v(xdut.xslice.bl)
meas tran q0_end find v(q0) at=89.5n
meas tran q15_end find v(q15) at=99.5n
rusage time
.endc
.end
