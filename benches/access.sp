access: WLEN to Q, read 0 and read 1 on rows 0 and 15 over the complement, whole macro
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice

* part 0 reads 0x0000, part 1 reads 0xFFFF, each from its own start state
.include bias_ic.spice
.param part=0
.if (part == 0)
.include stim/access0_ic.spice
.include stim/access0.spice
.else
.include stim/access1_ic.spice
.include stim/access1.spice
.endif

.control
set wr_singlescale
set wr_vecnames
* precharge gate as it reaches the colio cells
set precharge_net = "xdut.prec_n"
foreach part 0 1
  if $part > 0
    alterparam part=$part
    reset
  end
* uic skips the operating point. The supplies start at their levels with reset held and
* every cell at its .ic state, a legal power-up state that settles before the reset is
* released at 5 ns. Outside standby nothing depends on the replica level VR.
* 200 ps step bound: a Newton failure at a longer step can leave NaN that no shorter step clears (design note on the RGND stop)
  tran 20p 110n 0 200p uic
  let precharge_gate = v($precharge_net)
  wrdata access{$part}.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wlen) v(xdut.rph) precharge_gate v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.vl1_0) v(xdut.vl1_15) v(rgnd)
  rusage all
end
.endc
.end
