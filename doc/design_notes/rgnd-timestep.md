# Time step too small at RGND

Writing a distinct word at each address stopped the rw bench with "Timestep too small ... trouble with node rgnd". The same stop came in standby at the first entry, in retention at the entry, in access at ss_cold, and in the power-up ramp (there naming the clock pin).

## Cause

The solution turns to NaN and stays NaN. With `set ngdebug` in the run folder's .spiceinit, a scratch copy of the retention deck (part 1, tt, schematic with the extracted slice) printed "non-convergence, node rgnd is nan" at every retry before the stop at 32.0 ns. Once one Newton iterate holds NaN, the kit's PSP devices (OSDI) evaluate the next try from that iterate, so every shorter step fails too, down to the minimum step. The named node means nothing: rgnd is the first free node of the matrix, and NaN reaches every node.

Each stop came when the step had grown long during a slow, wide transition:

| deck (scratch copy, tt unless named) | stop | steps before the stop | what was moving |
|---|---|---|---|
| retention, part 1 | 32.0 ns | 0.1, 0.2, 0.4, 0.8 ns | SLP rising over 2 ns into every row and srcref's header gates |
| standby | 111.7 ns | 2 ns (the bound) | the delay lines' sleep chain (5.2 um devices) |
| powerup | 61.9 ns | 0.06 to 0.5 ns | every row's hold gate gh1 in the supply ramp |
| access, ss_cold | 53.3 ns | 0.15 ns | the delay lines' phase chain at 1.08 V |

A Newton failure at such a step is normal and a shorter step should follow; here it leaves NaN and nothing follows. Any change that moves the trajectory moves the stop, which is why solver, tolerance and rshunt trials were not conclusive: rshunt 1e12 and 1e16 ran through the retention case, 1e14, 1e15 and 1e18 stopped; trap, reltol 1e-4 and chgtol 1e-12 ran through it, an iteration limit of 100 per point and trtol 50 did not. The bias stack's inner nodes thrown off the rails at uic starts (below) were a second path to the same NaN.

## The last stops: srcref's bias stack

The step bound took away the long steps, but standby at ss_cold and powerup at four corners still stopped (section on the caps below). In the scratch runs below, the stack of twelve 0.15/100 um PMOS (gates on VS) was where the NaN started in both decks.

- The stack's nodes left the rails in accepted points, long before the stop. A scratch copy of powerup at tt (run folder of signoff sim at commit aa788d1, every node written) stopped at 254.614 ns, as signoff sim did. nb1 fell to -5.8 V in the supply ramp (from 69 ns on) and stayed negative, and reached -17.5 V at 253.0 ns, when the first entry pulled VS from 0.44 V to -0.02 V; nb11 went to -3.3 V. In the last steps nb1 moved 2 V per 90 ps step. The standby copy at ss_cold had nb1 at -12.5 V at 96.0 ns, after VS fell from 0.39 V to -0.04 V at the entry, and stopped at 97.52 ns as signoff sim did.
- The stack does it on its own. The stack and the splitter alone, driven by the recorded VDD, VS and VR, put nb1 at -17.2 V; started from 0 V with VDD at 1.2 V (a uic start) they put it at -229 V. Each node carries a few nanoamperes and has almost no capacitance of its own, while the quasi-static PSP charge of each 100 um channel (260 fF) moves with VS and VDD, so the model throws the node volts past the rails. The kit's NQS variant of the device (rfmode=1) still took nb1 to -7 V, one 0.15/1200 um device took its drain nb to -15 V, and the same 1200 um cut into 120 devices of 10 um or 300 of 4 um still took a node to -1.4 V and -0.38 V.
- PSP then makes the NaN. A wrapper around the OSDI eval function (LD_PRELOAD, scratch) reported each device whose evaluation raised the invalid-operation flag while all of its node voltages were finite. At tt the first such device was a 0.15/100 um stack device at 254.614 ns, evaluated at drain -1.2e13 V, source 9.6e10 V and gate (VS) 28.9 kV: the first Newton try after the last point had put nb at -53 V, the retries at shorter steps put stack nodes at -61 to -104 V and then at 1e10 to 1e13 V. At ss_cold it was again a stack device, at 97.52 ns, with VS at 7.3 kV and the nodes near 1e8 V. Trapping the invalid operation (feenableexcept) stopped first inside psp103.osdi, before any operation of ngspice's own. From there NaN fills the solution as described above.

## Fix

- Every macro bench bounds its step to 200 ps: access, standby and powerup in the tran line, rw and standby to 100 ps since (sections on the 100 ps bound below); retention with a timing grid (benches/stim/retention_grid.spice, corners every 0.5 ns, driving only its own resistor) from reset to 60 ns after the entry and from the exit on, so that the clock-stopped hold still takes steps of up to 10 ns.
- With the bound, the four scratch copies above ran through their stop times (retention to 45 ns, standby to 130 ns, powerup to 100 ns, access at ss_cold to 70 ns). Iterations per time point fell from about 20 to 3, so the bound costs no CPU time: the retention case took 1019 iterations to 45 ns against 3448 to its stop at 32 ns.
- benches/bias_ic.spice starts the bias stack of srcref near its level in the uic decks rw and access; retention starts it at the DC levels of the standby array, solved first in the same run (benches/bias_dc.spice; design note on bench CPU time).
- powerup no longer overrides the method with trap, and its pin drivers ramp with VDD, so no pin sits above the macro's supply in the ramp.

## The stack caps, tried and taken out

Commit 7479c7b gave each of the stack's eleven inner nodes nb1 to nb11 and the splitter node nb a 7 by 7 um MIM (74 fF) to VDD (CNB1 to CNB12), more than the drain share (4/15) of one device's 260 fF channel, so that the channel's charge could not throw a node past the rails; benches/bias_ic.spice still started the stack near its level. Single signoff sim runs of that commit (schematic with the extracted slice) ran through every deck that had stopped:

| deck | corner | rows |
|---|---|---|
| powerup | tt, ss_cold, ff_hot, sf_cold, fs_hot | startup 0 faults at all five |
| standby | tt, ss_cold, ff_hot, sf_cold, fs_hot | standby_entry 0.63%, 5.46%, 0.91%, 1.87%, 0.15%; exit worst 7.85 ns at ss_cold |
| entry, nominal | tt, ss_cold | 0.71%, 6.04% (ss_cold stopped at 6.1 ns before) |
| entry, nominal, crossing ff_cold | ff_cold | 1.16% (stopped at 2.0 ns before) |

The CI run of commit 7479c7b then stopped where nothing had stopped before: rw at tt at 152.3 ns ("Timestep too small", node rgnd), and retention's operating point, part 0, at tt and sf_cold (dynamic and true gmin stepping, source stepping and the transient operating point all failed). Scratch copies of those run folders:

| copy, tt | rw to 170 ns | retention, part 0 operating point |
|---|---|---|
| as in CI (caps, MPKD 1/0.5) | stops at 152.3 ns | fails |
| caps taken out | runs | dynamic gmin stepping converges |
| caps, MPKD back at 2/0.13 | runs | fails |
| neither | runs | source stepping converges |

A change that adds no DC path and no node of the main circuit thus decides whether the operating point converges, and where a transient stops. The caps moved the stops, they did not cure them, and they were taken out (commit 47a95b6). The stops of powerup at four corners and the cases at ss_cold and ff_cold in the entry bench stand again in signoff/pending.

## After the caps were taken out

The CI run of commit 47a95b6 (no caps, MPKD 1/0.5 um, schematic with the extracted slice) stopped rw at ff_hot at 271.8 ns (node rgnd), where the CI run of commit ce1dcbc, before the kick change, had run through; rw ran at the other four corners with 0 errors, and retention at all five. powerup ran at tt and ss_cold (0 faults) and stopped at ff_hot, sf_cold and fs_hot at 250.9, 232.7 and 255.8 ns. Two more trials on scratch copies of that run's folders:

| trial | rw ff_hot | other decks |
|---|---|---|
| 0.78 x 0.78 um n+ diodes from nb1 to nb11 and nb to VSS, to stop the nodes going below ground | ran past the stop (to 290 ns) | rw at sf_cold stopped at 32.7 ns, the step failing in one of the diodes; the other copies were ended unfinished |
| 100 ps step bound | ran past the stop (to 290 ns) | not tried |

Neither was kept then. rw's stop at ff_hot stood in signoff/pending under the row function until the 100 ps bound below; powerup's stand there under startup and standby_entry_after_ramp.

## The 100 ps bound in rw

rw stopped at ff_hot at 271.8 ns with the 200 ps bound in the CI run of commit 47a95b6, and a trial circuit change (design note on the delay lines' output stages) moved that stop to sf_cold at 192.8 ns. Scratch copies of the five run folders of commit 83662b6 with a 100 ps bound, and nothing else changed, ran to the end at every corner:

| rw, 100 ps bound, schematic with the extracted slice | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| time points | 11,979 | 11,118 | 12,391 | 11,438 | 11,153 |
| ngspice elapsed (s), up to twelve runs at once on 8 cores | 1,368 | 1,378 | 1,345 | 1,366 | 1,295 |

The trial circuit with the same bound ran through at all five as well. rw at tt took 9,130 time points and 1,291 s with the 200 ps bound (signoff sim under the same load). rw now bounds its step to 100 ps, and the CI run of commit d679a82 ran it at all five corners with 0 errors, the same figures as these copies. Like the bounds before it, this is a setting under which these trajectories run through, not a cure of the stack's charge: the same bound in powerup ran one corner through and stopped four (scratch copies with the trial circuit).

## The 100 ps bound in standby

With the access pulses from clock gates and WPH gated per group of rows, standby stopped at ss_cold at 33.3 ns, in write phase one of its first write, with the 200 ps bound (signoff sim). A scratch copy of that run folder with a 100 ps bound, and nothing else changed, ran to the end with 0 errors, entry 2.63% and exit read 7.83 ns. standby now bounds its step to 100 ps like rw.

## The step grid in powerup

With the write data latches in the controller (design note on write power with the data changing), powerup stopped at ss_cold, ff_hot, sf_cold and fs_hot, 2.9 ns after the write edge at ss_cold and 2.4 to 5.8 ns after the entry edge at the other three (signoff sim). The old controller ran ss_cold and fs_hot through on the same machine. powerup now takes a timing grid (benches/stim/powerup_grid.spice, corners every 50 ps from 0.5 ns before to 8 ns after the write, the entry and the exit edge, driving only its own resistor), and runs through at every corner:

| powerup, 50 ps grid, schematic with the extracted slice | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| faults | 0 | 0 | 0 | 0 | 0 |
| entry after the ramp | 46.9% | 16.1% | 38.9% | 37.9% | 34.4% |
| time points | 4,277 | 4,260 | 4,292 | 4,273 | 4,246 |

Runs: scratch copies of the signoff sim run folders with the grid and nothing else changed, ten runs at once on 8 cores. Without the grid the deck takes about 2,300 time points. A 20 ps grid in the write and entry windows alone ran ss_cold, sf_cold and fs_hot through and stopped tt and ff_hot 2 to 3 ns after the exit edge, so the exit has its window too. As with the bounds above, this is a setting under which these trajectories run through, not a cure of the stack's charge.

## Earlier trials

A 432-device bias stack of 0.15 by 10 um devices removed two scratch stops but not the CI stops, and made a write_margin sample take 208 CPU-seconds instead of 21; it was taken out again. A series resistor in the RGND decoupling and 1 ohm per block to RGND left the stop in place.

Other bias arrangements weighed for the stop above (scratch, DC currents into VS at tt, ss_cold, ff_hot, sf_cold, fs_hot; the stack gives 2.68, 1.00, 6.36, 2.03 and 1.21 nA, of which 1.35, 0.28, 4.73, 0.75 and 0.55 nA is its own gate current, its gates being on VS):

- Gate current alone, from PMOS capacitors on VS and one on VR in the ratio 32 to 1 (no inner node at all): sized for tt, 0.43 nA at ss_cold and 12.8 to 22 nA at ff_hot by geometry, so the level falls at the cold corners and the ff_hot leakage passes 400 pA per bit.
- One 0.15/1200 um device with a 25x25 um MIM on nb: ran powerup at tt through (entry after the ramp 39.7%) with the levels within 2 mV, but a 1.2 mm channel cannot be drawn as one gate, and its drawn form is the series stack again.
- A thick-oxide 0.3/1000 um PMOS with its gate at VSS (static gate, no gate current): nb still went to -5.5 V in the ramp.
- The one device with its nb cap to VSS instead: nb sat at -0.17 V for the whole powerup deck at tt, so the bias was off.

