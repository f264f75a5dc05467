retention: checkerboard and inverse, 1 us of standby with the clock stopped, read back
.include ../spice/column.spice
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice
.include stim/retention_grid.spice

* part 0 starts from the checkerboard, part 1 from its inverse
.param part=0
.if (part == 0)
.include stim/retention0_ic.spice
.include stim/retention0.spice
.else
.include stim/retention1_ic.spice
.include stim/retention1.spice
.endif

.control
set wr_singlescale
set wr_vecnames
foreach part 0 1
  if $part > 0
    alterparam part=$part
    reset
  end
* The operating point stays, as the replica level VR that the kick copies is a DC level.
* The grid bounds the step near 200 ps from reset to a settled entry and from the exit on,
* where a longer step can leave NaN that no shorter step clears (design note on the RGND stop).
* The hold between, with the clock stopped, takes up to 10 ns.
  tran 20p 1372n 0 10n
  wrdata retention{$part}.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
  rusage all
end
.endc
.end
