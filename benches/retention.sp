retention: checkerboard and inverse, 1 us of standby with the clock stopped, read back
.include ../spice/column.spice

* part 0 is the standby array at DC, part 1 the macro from the checkerboard, part 2 from its inverse
.param part=0
.if (part == 0)
.include clampref.spice
.else
.include ../spice/colslice.spice
.include ../spice/enkfivetsram.spice
.include supplies.spice
.include macro.spice
.include stim/retention_grid.spice
.include bias_dc.spice
.endif
.if (part == 1)
.include stim/retention0_ic.spice
.include stim/retention0.spice
.endif
.if (part == 2)
.include stim/retention1_ic.spice
.include stim/retention1.spice
.endif

.control
set wr_singlescale
set wr_vecnames
* .ic holds each reference cell in its state, a plain op finds the metastable point
tran 1p 2p
foreach node nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb
  let level = v(xrefsrc.{$node})[0]
  set text = "$&level"
  alterparam dc{$node} = $text
end
let level = v(vrref)[0]
set text = "$&level"
alterparam dcvr = $text
let level = v(vsref)[0]
set text = "$&level"
alterparam dcvs = $text
foreach part 1 2
  alterparam part=$part
  reset
* uic skips the macro's operating point (200 to 800 CPU-seconds of gmin stepping): cells at
* their .ic states, srcref's bias stack at the reference part's DC levels, reset held until
* 5 ns. VR does not keep its .ic: it jumps in the first step, and the rows hold 70 to 120 mV
* above the DC clamp at tt (design note on bench CPU time). The grid bounds the step near
* 200 ps from reset to a settled entry and from the exit on, where a longer step can leave
* NaN that no shorter step clears (design note on the RGND stop). The hold between, with the
* clock stopped, takes up to 10 ns.
  tran 20p 1372n 0 10n uic
  let index = $part - 1
  set name = "$&index"
  wrdata retention{$name}.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
  rusage all
end
.endc
.end
