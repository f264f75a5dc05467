# Bench CPU time

Before the long benches we timed a five-cycle run of the whole macro (idle, two writes, two reads, 100 ns) with the controller as kit transistors, on one core. The deck is the rw deck cut to five cycles.

| Solver settings | tt (s) | ss_cold (s) |
|---|---|---|
| reltol 1e-4, maximum step 50 ps, sparse solver | over 900, stopped | not run |
| reltol 1e-4, maximum step 50 ps, KLU | 336 | not run |
| reltol 1e-4, maximum step 200 ps, KLU | 254 | 274 |
| reltol 1e-3, maximum step 200 ps, KLU | 152 | 182 |

Each figure includes about 60 to 90 s for the operating point, which goes through gmin stepping. Both reads were correct in every run. The benches use the last row (method gear, reltol 1e-3, KLU through the configuration's spice options). From it, a cycle of the whole macro costs about 1 s per ns at tt, so rw (292 ns) takes about 5 minutes and retention (70 cycles and 2 us of standby with the clock stopped, 1 ns maximum step in the holds) about 25 minutes, which is over the plan's 20 minutes for one bench. Each bench's CPU time from the sign-off run is in its run.log under build/signoff.
