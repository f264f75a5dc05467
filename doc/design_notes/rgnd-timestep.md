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

## Fix

- Every macro bench bounds its step to 200 ps: rw, access, standby and powerup in the tran line; retention with a timing grid (benches/stim/retention_grid.spice, corners every 0.5 ns, driving only its own resistor) from reset to 60 ns after the entry and from the exit on, so that the clock-stopped hold still takes steps of up to 10 ns.
- With the bound, the four scratch copies above ran through their stop times (retention to 45 ns, standby to 130 ns, powerup to 100 ns, access at ss_cold to 70 ns). Iterations per time point fell from about 20 to 3, so the bound costs no CPU time: the retention case took 1019 iterations to 45 ns against 3448 to its stop at 32 ns.
- benches/bias_ic.spice starts the bias stack of srcref near its level in the uic decks (rw, access).
- powerup no longer overrides the method with trap, and its pin drivers ramp with VDD, so no pin sits above the macro's supply in the ramp.

## What remains

In the CI run of commit ce1dcbc (schematic with the extracted slice), rw, retention and access ran through at all five corners, and standby at four. Two decks still stop with NaN:

| deck | corners | stop |
|---|---|---|
| standby | ss_cold | 53.7 ns, before the first entry |
| powerup | tt, ff_hot, sf_cold, fs_hot | 232 ns to 256 ns, after the ramp, around the write and the entry |

After the reset short of srcref was taken out (design note on the shared standby node), single signoff sim runs of the two decks at each corner stopped as follows: standby at ss_cold at 97.5 ns, powerup at tt, ss_cold, ff_hot and sf_cold between 232 and 339 ns; powerup ran through at fs_hot and standby at the other four corners.

For the powerup stop at tt, scratch copies with a 100 ps bound, with reltol 1e-4 and with trap all stopped too (254.7, 254.7 and 233.3 ns). In the trap copy the inner node nb1 of srcref's bias stack stood at -2.9 V at the stop, so that stack is still the first suspect. No kit model parameter or simulator setting that does not change the circuit was found to clear the NaN once it appears. The rows that these stops leave unmeasured stand in signoff/pending.

## Earlier trials

A 432-device bias stack of 0.15 by 10 um devices removed two scratch stops but not the CI stops, and made a write_margin sample take 208 CPU-seconds instead of 21; it was taken out again. A series resistor in the RGND decoupling and 1 ohm per block to RGND left the stop in place.
