# Bench CPU time

CI must fit the whole of `.ci/run` in 12,000 CPU-seconds of simulation, so that it ends within its 120 minutes on a machine of two cores. The last CI run of the first macro took about 24,300 CPU-seconds. Before the second round of work we set an allotment per bench, over its five corners and samples.

| Bench | Runs | Allotment (CPU-s) |
|---|---|---|
| rw | 5 | 1,300 |
| retention | 5 | 1,300 |
| access | 5 | 1,300 |
| standby | 5 | 1,300 |
| powerup | 5 | 1,300 |
| write_margin | 200 | 900 |
| read_snm | 200 | 900 |
| hold_snm | 200 | 900 |
| leakage, junction, cycles5 | 11 | 300 |
| colslice: DRC, LVS, extraction, slice_read, the layout fault | 5 | 700 |
| planted circuit faults | | 600 |
| model, controller bench and flow | | 1,000 |

## Where the time goes

One time point of the whole macro costs about 30 ms per Newton iteration on one core (rw at tt, 3,600 transistors, 15,700 equations). Loading the device models takes over 85% of it, and the matrix solution the rest, with KLU or with ngspice's own solver alike (ngspice's breakdown in the run logs of the rw bench). The controller as kit transistors is 478 of the 3,600 devices, the array 1,400 and the row drivers 770. So a cycle of 20 ns costs about 30 CPU-seconds, whatever the solver, and the only large cuts are fewer simulated cycles per bench and a long maximum step where the clock stops.

## CI figures

`.ci/run` on a clean clone of commit ce1dcbc with an empty HOME ran 69 minutes on 8 cores (user time 541 minutes). ngspice's elapsed time per run, summed per bench from the run logs:

| Bench | Runs | Allotment (CPU-s) | CI (CPU-s) | Stops |
|---|---|---|---|---|
| rw | 5 | 1,300 | 7,216 | 0 |
| retention | 5 | 1,300 | 9,016 | 0 |
| access | 5 | 1,300 | 2,114 | 0 |
| standby | 5 | 1,300 | 2,327 | 1 (ss_cold) |
| powerup | 5 | 1,300 | 1,237 | 4 |
| write_margin | 200 | 900 | 3,928 | 0 |
| read_snm | 200 | 900 | 1,906 | 0 |
| hold_snm | 40 | 900 | 104 | 0 |
| entry | 40 | (none set) | 3,791 | 0 |
| leakage, junction | 6 | 300 | 141 | 0 |
| colslice: slice_read | 5 | 700 | 46 | 0 |
| planted circuit faults | | 600 | not built | |
| model, controller bench and flow | | 1,000 | not built | |
| Total | | 12,000 | 31,781 | |

The macro benches cost 1,400 to 1,900 CPU-seconds per corner for rw and retention: rw's 37 cycles take about 9,300 time points at 4.6 Newton iterations each, and retention's two parts read every row back after the hold. The 200 ps step bound that cures most stops (design note on the time step at RGND) raised retention at tt from about 680 to 900 CPU-seconds a part (signoff sim, part 0), and rw at tt from about 1,100 (30 CPU-seconds a cycle before) to 1,436. The allotment is missed by a factor of 2.6; the cuts that remain are fewer simulated cycles (one deck for standby and retention, access folded into rw) and fewer corners for the margin rows' samples.

The entry bench (one standby entry of the shared reference and 16 rows with their cells, two operating points and a 26 ns transient) took 92 s at tt without mismatch on an otherwise idle machine. In its 40-sample run at tt each sample took 90 s to 141 s of ngspice analysis time (116 s on average, about 77 minutes for the row), while the machine also ran eight simulations of another run. Both operating points go through gmin stepping and take about two thirds of it, because neither the delay lines nor the source reference converge from a plain start (each alone needs it too). Node sets for every node brought one operating point from about 1000 iterations to 130 in a scratch run, but they must follow each block's inner nets and each mode, so the bench does without them.


## Floor of the macro benches

The macro benches cannot fit their allotment with the macro as it is simulated now, because the cycles that the rows need already cost more than the whole budget. The cycles each bench must simulate:

| Bench | Cycles at 50 MHz | Why |
|---|---|---|
| rw | 37 | a distinct word at every address, read back in another order, and the plan's single-bit writes |
| retention | 2 x 18 | checkerboard and inverse, each with its entry and exit and every row read back |
| access | 2 x 5 | read 0 and read 1 on the nearest and farthest rows over a background of the complement |
| standby | 11 | two entries, each after a read of the complement, a masked write and two exit reads |
| powerup | 5 | after the supply ramp |
| Total | 99 | |

A cycle of the whole macro costs 26 to 39 CPU-seconds at tt (signoff sim runs of rw, retention and standby at tt, 2026-12-24, on a machine running eight simulations at once), about 330 time points at 3.5 to 4.7 Newton iterations each, with device evaluation taking over 85% of each iteration. So the 99 cycles alone take about 14,850 CPU-seconds over the five corners, more than the 12,000 for all of CI, before the operating points, the held standby, the ramp and the sampled benches.

Three attempts at the macro benches were recorded:

| Attempt | Result |
|---|---|
| 200 ps step bound (design note on the time step at RGND) | 3 Newton iterations a point instead of 20 before a stop, but no fewer points; rw at tt from about 1,100 to 1,436 CPU-seconds |
| trtol 20 on the first 200 ns of rw at tt (scratch copy) | 1,413 accepted points against 1,981 and 21% less CPU time; with abstol 1e-10 as well it stopped with NaN at 92 ns, so neither was taken |
| abstol 1e-10 alone (same copy) | no change in points or iterations |

ngspice evaluates every OSDI device at every iteration (the kit's PSP models have no bypass), so the remaining cuts are a cheaper macro netlist or fewer rows on transistors. Neither is open to us: the specification wants the whole macro with its controller on transistors at every corner. The item stays pending with these figures.

## CI run of commit bcb5fe4

`.ci/run` on a clean clone with an empty HOME ran 63.6 minutes on 8 cores (user time 489 minutes), SIGNOFF PASS for colslice and SIGNOFF OPEN for enkfivetsram. ngspice's time per run, summed per bench from the run logs (elapsed where the log prints it, analysis time otherwise):

| Bench | Runs | Allotment (CPU-s) | CI (CPU-s) | Stops |
|---|---|---|---|---|
| rw | 5 | 1,300 | 5,186 | 1 (ff_hot, 271.8 ns) |
| retention | 5 | 1,300 | 11,274 | 0 |
| access | 5 | 1,300 | 2,741 | 0 |
| standby | 5 | 1,300 | 2,838 | 0 |
| powerup | 5 | 1,300 | 1,334 | 3 |
| write_margin | 200 | 900 | 3,787 | 0 |
| read_snm | 200 | 900 | 1,982 | 0 |
| hold_snm | 40 | 900 | 112 | 0 |
| entry | 41 | (none set) | 3,736 | 0 |
| leakage, junction | 6 | 300 | 123 | 0 |
| planted circuit fault | 2 | 600 | 90 | |
| Total | | 12,000 | 33,202 | |

rw is lower than in the run of commit ce1dcbc only because it stopped early at ff_hot. retention grew from 9,016 to 11,274 with the kick change and the long MPKD; the cause was not looked into.

## CI run of commit d679a82

`.ci/run` on a clean clone with an empty HOME ran 73.9 minutes on 8 cores (user time 567 minutes), SIGNOFF PASS for colslice and SIGNOFF OPEN for enkfivetsram. ngspice's time per run, summed per bench from the run logs (elapsed where the log prints it, analysis time otherwise):

| Bench | Runs | Allotment (CPU-s) | CI (CPU-s) | Stops |
|---|---|---|---|---|
| rw | 5 | 1,300 | 7,104 | 0 |
| retention | 5 | 1,300 | 12,382 | 0 |
| access | 5 | 1,300 | 2,962 | 0 |
| standby | 5 | 1,300 | 3,109 | 0 |
| powerup | 5 | 1,300 | 1,482 | 3 |
| write_margin | 200 | 900 | 4,192 | 0 |
| read_snm | 200 | 900 | 2,136 | 0 |
| hold_snm | 40 | 900 | 119 | 0 |
| entry | 41 | (none set) | 4,589 | 0 |
| leakage, junction | 6 | 300 | 134 | 0 |
| colslice: slice_read | 5 | 700 | 50 | 0 |
| planted circuit fault | 2 | 600 | 106 | |
| Total | | 12,000 | 38,365 | |

rw now runs to its end at every corner with the 100 ps step bound (design note on the time step at RGND), which is most of its rise from 5,186. The other benches ran the same decks as in the run of commit bcb5fe4; their higher figures are elapsed times on a machine that ran up to eight of them at once, and vary with that load.

## Active power with the drawn views

The activepower bench (signoff/activepower.toml, tt only) took 1,278 CPU-seconds in a signoff sim run on the circuits of commit 8c5baa7 and 1,358 in the CI run of commit 036e898: 33 cycles with every column and row driver extracted, about 40 CPU-seconds a cycle. It has no allotment of its own and adds to the figure above. That CI run took 97.2 minutes on 8 cores (user time 541 minutes) with two or three scratch simulations beside it, which raised the elapsed times below. ngspice's time per run, summed per bench from its run logs:

| Bench | Runs | Allotment (CPU-s) | CI of 036e898 (CPU-s) |
|---|---|---|---|
| rw | 5 | 1,300 | 9,094 |
| retention | 5 | 1,300 | 14,400 |
| access | 5 | 1,300 | 2,920 |
| standby | 5 | 1,300 | 2,462 |
| powerup | 5 | 1,300 | 1,149 |
| write_margin | 200 | 900 | 3,793 |
| read_snm | 200 | 900 | 1,755 |
| hold_snm | 40 | 900 | 83 |
| entry | 41 | (none set) | 3,686 |
| leakage, junction | 6 | 300 | 113 |
| colslice: slice_read | 5 | 700 | 77 |
| activepower | 1 | (none set) | 1,358 |
| Total, without the planted faults | | 12,000 | 40,890 |

## CI run of commit 87de60a: stopped at 120 minutes

CI stopped `.ci/run` on commit 87de60a at its 120-minute limit. The configurations ran one after another: activepower's single run took 27.5 minutes on one core (1,651 s of spec in CI's own log) while the other cores stood idle, then colslice, and enkfivetsram had not ended. Our own `.ci/run` of that commit (clean clone, empty HOME, 8 cores) was ended unfinished at the end of a session, after about 97 minutes of enkfivetsram. ngspice's time per run, summed per bench from its run logs:

| Bench | Runs finished | CPU-s | Start and end in the run (minutes) |
|---|---|---|---|
| rw | 5 | 9,407 | 0 to 35 |
| retention | 5 | 12,562 | 0 to 74 |
| access | 5 | 2,412 | 31 to 47 |
| write_margin | 200 | 6,711 | 40 to 65 |
| read_snm | 200 | 3,385 | 64 to 75 |
| leakage, junction | 6 | 311 | 75 to 78 |
| standby | 4 of 5 | 4,196 | 75 to 92, tt unfinished |
| powerup | 5 (2 stops) | 2,096 | 76 to 91 |
| hold_snm | 40 | 218 | 85 to 89 |
| dhold | 5 | 636 | 89 to 94 |
| entry | 7 of 41 | 1,234 | 91 to the end |
| activepower | 1 | 1,563 | |

signoff runs the benches in the order in which the specification rows first name them, so standby, powerup and entry come last. With the unfinished runs counted at their usual cost, enkfivetsram alone needs about 47,700 CPU-seconds, about 103 minutes on 8 cores, and activepower's 27.5 minutes came on top.

Cuts made after it:

| Cut | Effect |
|---|---|
| the 40-sample standby entry with mismatch (row standby_entry_mc) runs by `make entry-mc` (sweeps/entry_mc.toml) and no longer in CI; the nominal entry run (entry_typical, the row of the kick fault) stays | 5,900 to 6,900 CPU-seconds (134 to 174 s a sample, by the load beside it): 88% of each sample is its two operating points, which need gmin stepping |
| `.ci/run` starts the three configurations at once and prints each one's log, in order, when all have ended | activepower's run overlaps enkfivetsram's instead of coming before it |
| retention starts the macro with uic (cells at their .ic states, srcref's bias stack, VR and VS at the DC levels of the standby array solved first in the same run), instead of the macro's operating point | about 2,600 CPU-seconds over the five corners: the operating points had cost 1,011 s at tt, 441 at ss_cold, 424 at ff_hot, 786 at sf_cold and 432 at fs_hot (both parts), and the DC solution of the standby array costs about 100 s a corner; 0 errors at all five corners (signoff sim, 1,885 to 2,381 s a corner with up to thirteen simulations on 8 cores) |

The macro's operating point cost 790 s of retention's first part at tt and 220 s of its second in the CI run of commit 87de60a, against 955 s and 942 s for the transients. The standby array's DC solution costs about 100 s. It gives VR within 0.1 mV (ss_cold) to 2 mV (fs_hot) of the macro's operating point, and the stack nodes within 1 mV at ss_cold; at ff_hot the macro's active operating point has VS at 55 mV and the stack up to 140 mV lower, where the standby DC level is 332 mV (scratch runs of standby's two parts on run folders of that CI run). The start from uic does not keep VR there: srcref's other nodes start at 0 V, so VR jumps to 734 mV in the first step and stands at 476 mV at the entry, and VS and the rows hold from 456 mV down to 406 mV over the 1 us, against a DC level of 336 mV (retention's first part at tt to 1,100 ns, scratch copy of a signoff sim run folder of commit 0b5cc0c; the other corners were not run). So retention's rows hold 70 to 120 mV above the DC clamp at tt, as after a standby entry before VR has settled after power-up (pending standby_entry_after_ramp), with less voltage across the cells than at the DC level.

One more trial was not kept: the entry bench's two operating points with six fixed gmin steps and then source stepping (`.options noopiter gminsteps=6`) took 74 s against 121 s for dynamic gmin stepping on one sample, but in a 40-sample run at tt sample 3 came out at 3.23% against 1.38% with dynamic gmin stepping, another operating point, and took 346 s; the other samples matched within 0.01%.

The specification's own rows need all but about 7,700 CPU-seconds of enkfivetsram's runs (the entry sweep, dhold and hold_snm), at every corner they name. Of the project's rows, the entry sweep was the one large cost, and a sweep beyond the CI budget runs as a make target with its result recorded (README results, design review D8). With these cuts, the runs of that CI run came to about 42,100 CPU-seconds for enkfivetsram. The CI run below took 44,254 for enkfivetsram, as nine simulations shared the 8 cores while activepower ran.

## CI run of commit 96db750

`.ci/run` on a clean clone with an empty HOME ran 105.8 minutes on 8 cores (user time 760 minutes), with the three configurations at once: SIGNOFF PASS for activepower and colslice, SIGNOFF OPEN for enkfivetsram. ngspice's time per run, summed per bench from the run logs, and each bench's start and end after enkfivetsram's first run:

| Bench | Runs | Allotment (CPU-s) | CI of 96db750 (CPU-s) | Start and end (minutes) | Stops |
|---|---|---|---|---|---|
| rw | 5 | 1,300 | 10,726 | 0 to 37 | 0 |
| retention | 5 | 1,300 | 11,345 | 0 to 70 | 0 |
| access | 5 | 1,300 | 2,723 | 36 to 49 | 0 |
| write_margin | 200 | 900 | 7,011 | 41 to 67 | 0 |
| read_snm | 200 | 900 | 3,394 | 67 to 76 | 0 |
| leakage, junction | 6 | 300 | 319 | 76 to 80 | 0 |
| standby | 5 | 1,300 | 5,583 | 76 to 93 | 0 |
| powerup | 5 | 1,300 | 2,272 | 77 to 94 | 2 (ff_hot, sf_cold) |
| hold_snm | 40 | 900 | 194 | 87 to 91 | 0 |
| dhold | 5 | (none set) | 557 | 91 to 95 | 0 |
| entry (entry_typical) | 1 | (none set) | 129 | 93 to 95 | 0 |
| activepower | 1 | (none set) | 2,020 | beside enkfivetsram | 0 |
| colslice: slice_read | 5 | 700 | 86 | beside enkfivetsram | 0 |
| planted faults |  | 600 | 147 s of the two faults checks, rebuilds included, not in the total | after the spec runs |  |
| model, controller bench and flow |  | 1,000 | not built |  |  |
| Total, without the planted faults | | 12,000 | 46,360 | | |

The last run to end was standby at tt: its operating point took 4,078 iterations and about 900 s of its 1,773 s (signoff sim), where the other corners' took about 250 s. That operating point puts VR at 365.6 mV against a DC level of 336.2 mV, and the entry at tt is 7.26% (under 3.3% at the other corners); why the operating point lands there was not looked into. The run ends about 14 minutes under CI's 120, on a machine like this one. The sum is 3.9 times the 12,000, which stays unmet (pending ci_cpu).

## Cuts after the CI run of commit 96db750

Each sample of the margin benches spent most of its time in operating points: every one goes through gmin stepping (about 700 Newton iterations), as no direct solution of the delay lines and srcref converges, and write_margin took three (its held transient, its free transient and the trip sweep).

| Cut | Effect (signoff sim at tt, 40 samples, while other simulations ran) |
|---|---|
| write_margin: the held cell is a 17th column of the row (cell, colio and sense load) beside the 16 free cells, so one transient gives the held level and the 16 flip checks; the trip sweep forces that held cell | ngspice time 1,787 s against 2,534 s, user time 1,093 s against 1,710 s |
| read_snm: pin drivers set the DC levels of the delay lines' outputs (WLEN high, RPH, WPH, WDRV and KICK low), 204 fewer devices in each sample | ngspice time 1,282 s against 1,574 s; one sample alone 11.5 CPU-seconds against 25.6; nominal tt SNM 239.871 mV with either deck |

Mismatch is drawn device by device in netlist order, so both changes give other samples than before: write-1 margin 93.7 mV at ss_cold (3 sigma below the mean of 40), read SNM 132.7 mV at ff_hot, 0 flip failures at all five corners (signoff sim of each bench at the five corners). The row now carries 17 cells, one more than in the macro, which loads VL1, VL2 and WL by a sixteenth more.

A trial not kept: standby started from uic with srcref's bias stack, VR and VS at the DC levels of the standby array, as retention does, to skip the macro's operating point (900 s at tt). VR jumped to 734 mV in the first step and stood at 476 mV at the first entry, so the entry missed at 35.9% at tt against 7.26% from the operating point; the deck also saw a third KICK pulse in the first nanosecond. Holding the same nodes at those levels through the operating point instead (the same .ic lines without uic) made dynamic and true gmin stepping, source stepping and the transient operating point all fail at tt (scratch copy). The operating point stays as it was.

## CI run of commit 2d243ff

`.ci/run` on a clean clone with an empty HOME ran 116.6 minutes on 8 cores (user time 825 minutes), with the three configurations at once: SIGNOFF PASS for activepower and colslice, SIGNOFF OPEN for enkfivetsram. Three scratch operating points of standby ran beside it for about 13 minutes. ngspice's time per run, summed per bench from the run logs:

| Bench | Runs | Allotment (CPU-s) | CI of 96db750 (CPU-s) | CI of 2d243ff (CPU-s) |
|---|---|---|---|---|
| rw | 5 | 1,300 | 10,726 | 13,113 |
| retention | 5 | 1,300 | 11,345 | 14,077 |
| access | 5 | 1,300 | 2,723 | 3,081 |
| write_margin | 200 | 900 | 7,011 | 5,428 |
| read_snm | 200 | 900 | 3,394 | 3,513 |
| leakage, junction | 6 | 300 | 319 | 213 |
| standby | 5 | 1,300 | 5,583 | 5,843 |
| powerup | 5 | 1,300 | 2,272 | 2,464 |
| hold_snm | 40 | 900 | 194 | 206 |
| dhold | 5 | (none set) | 557 | 822 |
| entry (entry_typical) | 1 | (none set) | 129 | 203 |
| activepower | 1 | (none set) | 2,020 | 2,479 |
| colslice: slice_read | 5 | 700 | 86 | 155 |
| Total, without the planted faults | | 12,000 | 46,360 | 51,597 |

rw and retention ran the same decks in both runs and took 22% and 24% longer in this one, so the machine ran slower; against rw in the same run, write_margin fell from 65% to 41% of it and read_snm from 32% to 27%. The standby runs started 84 minutes after the first run and the one at tt ended 29 minutes later, the last of the run: its operating point again went through dynamic and true gmin stepping and source stepping, which all failed, before ngspice's transient operating point converged. Going straight to that fallback (`.option gminsteps=0 srcsteps=0` in scratch copies of the tt, ss_cold and ff_hot run folders) was no cheaper: the macro's transient operating point ran 14 minutes at each corner without ending and was stopped, and the option also reached the standby array's part, whose operating point then failed. The sum stays 4.3 times the 12,000 (pending ci_cpu).

## CI run of commit a360d09

`.ci/run` on a clean clone with an empty HOME ran 60.7 minutes on 8 cores (user time 444 minutes), with the three configurations at once and nothing beside it: SIGNOFF PASS for activepower and colslice, SIGNOFF OPEN for enkfivetsram. The machine was about twice as fast as in the run of commit 2d243ff (write_margin, read_snm and hold_snm, whose decks did not change, took 0.45 to 0.49 of their time there), so the two runs are compared by the side-by-side runs below rather than by their sums.

| Bench | Runs | Allotment (CPU-s) | CI of 2d243ff (CPU-s) | CI of a360d09 (CPU-s) |
|---|---|---|---|---|
| rw | 5 | 1,300 | 13,113 | 7,404 |
| retention | 5 | 1,300 | 14,077 | 7,326 |
| standby | 5 | 1,300 | 5,843 | 2,787 |
| write_margin | 200 | 900 | 5,428 | 2,662 |
| powerup | 5 | 1,300 | 2,464 | 2,015 |
| access | 5 | 1,300 | 3,081 | 1,763 |
| read_snm | 200 | 900 | 3,513 | 1,596 |
| activepower | 1 | (none set) | 2,479 | 1,394 |
| dhold | 5 | (none set) | 822 | 377 |
| hold_snm, entry, leakage, junction, slice_read | 52 | 1,900 | 777 | 357 |
| Total, without the planted faults | | 12,000 | 51,597 | 27,680 |

The write data latches and powerup's step grid came between the two. Runs of commit 56358c3 and of this commit side by side at tt (signoff sim, six runs at once on 8 cores) give their cost:

| Bench at tt | 56358c3 | a360d09 |
|---|---|---|
| rw, elapsed (time points) | 1,314 s (11,566) | 1,227 s (11,530) |
| access, both parts | 365 s | 335 s |
| powerup | 285 s (2,317) | 390 s (4,277) |

The controller lost about 190 transistors with the latches, which took 7% off rw and 8% off access, and powerup's grid adds about 100 s per corner. The sum stays 2.3 times the 12,000 (pending ci_cpu).
