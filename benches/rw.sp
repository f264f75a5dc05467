rw: a distinct word at every address read back in another order, then single-bit writes, at 50 MHz
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice
.include macro_ic.spice
.include bias_ic.spice
.include stim/rw.spice
.control
set wr_singlescale
set wr_vecnames
* uic skips the operating point. The supplies start at their levels with reset held and
* every cell at its .ic state, a legal power-up state that settles before the reset is
* released at 5 ns. Outside standby nothing depends on the replica level VR.
* 100 ps step bound: a Newton failure at a longer step can leave NaN that no shorter step
* clears; 200 ps still stopped one corner (design note on the RGND stop)
tran 20p 750n 0 100p uic
wrdata rw.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(vrgnd) v(xdut.wph0) v(xdut.wph1) v(xdut.wph2) v(xdut.wph3) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.vl1_0) v(xdut.vl1_1) v(xdut.vl1_2) v(xdut.vl1_3) v(xdut.vl1_4) v(xdut.vl1_5) v(xdut.vl1_6) v(xdut.vl1_7) v(xdut.vl1_8) v(xdut.vl1_9) v(xdut.vl1_10) v(xdut.vl1_11) v(xdut.vl1_12) v(xdut.vl1_13) v(xdut.vl1_14) v(xdut.vl1_15)
rusage all
.endc
.end
