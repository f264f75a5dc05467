# Bench CPU time

Before the long benches we timed a five-cycle run of the whole macro (idle, two writes, two reads, 100 ns) with the controller as kit transistors, on one core. The deck is the rw deck cut to five cycles.

| Solver settings | tt (s) | ss_cold (s) |
|---|---|---|
| reltol 1e-4, maximum step 50 ps, sparse solver | over 900, stopped | not run |
| reltol 1e-4, maximum step 50 ps, KLU | 336 | not run |
| reltol 1e-4, maximum step 200 ps, KLU | 254 | 274 |
| reltol 1e-3, maximum step 200 ps, KLU | 152 | 182 |

Each figure includes about 60 to 90 s for the operating point, which goes through gmin stepping. Both reads were correct in every run. The benches use the last row (method gear, reltol 1e-3, KLU through the configuration's spice options).

The sign-off run in CI then gave these CPU times per run (ngspice's total analysis time, one thread each, 8 runs sharing 8 cores):

| Bench | tt (s) | ss_cold (s) | ff_hot (s) | sf_cold (s) | fs_hot (s) |
|---|---|---|---|---|---|
| rw | 465 | 503 | 450 | 488 | 455 |
| retention | 2790 | 2881 | 2674 | 2678 | 2563 |
| access | 228 | 247 | 240 | 256 | 241 |
| standby | 283 | 296 | 279 | 274 | 261 |
| powerup | 185 | 256 | 176 | 201 | 195 |
| leakage | | | 25 | | |
| junction | 6 | 5 | 5 | 5 | 5 |

write_margin takes 16 s per sample on average (24 s at most, 54 minutes for all 200), and read_snm 7 s (13 s at most, 24 minutes). The whole CI run took 55 minutes on 8 cores.

Retention misses the plan's 20 minutes for one bench by a factor of about 2.4. At the rate of rw, its 66 access cycles account for about 35 minutes and the two 1 us holds for about 12, because the maximum step went from 1 ns to 200 ps after the cold corners stopped with a time step too small at RGND. The next step is to give the holds a larger step again and find another cure for the cold stop. This stays on the pending list.

The entry bench (one standby entry of the shared reference and 16 rows with their cells, two operating points and a 26 ns transient) took 92 s at tt without mismatch on an otherwise idle machine. In its 40-sample run at tt each sample took 90 s to 141 s of ngspice analysis time (116 s on average, about 77 minutes for the row), while the machine also ran eight simulations of another run. Both operating points go through gmin stepping and take about two thirds of it, because neither the delay lines nor the source reference converge from a plain start (each alone needs it too). Node sets for every node brought one operating point from about 1000 iterations to 130 in a scratch run, but they must follow each block's inner nets and each mode, so the bench does without them.
