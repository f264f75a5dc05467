# Standby entry with mismatch

## What failed

The entry bench puts the shared reference, the replica and 16 rows with their cells through one standby entry and compares every row's VL1 and VL2, 20 ns after SLP rises, with the DC standby level of the same circuit. In 40 mismatch samples at tt the worst row was 5.8% off on average, with a sigma of 2.4%, so the mean plus three sigma is 12.9% against 10%. The single samples ranged from 0.9% to 14.0%, and two of the 40 were over 10% (entry bench, `signoff sim` with 40 samples at tt, schematic). The same bench without mismatch gives 6.1%.

## Cause

The shared node does what it was built for. At 20 ns all 32 sources of a sample sit within 1 mV of VS, so the rows no longer spread against each other. What moves is VS itself, which at that time still carries where the kick left it.

- The kick lands VS about 20 mV under the DC level on average. During the kick the replica VR is pulled some 20 mV down by the kick's coupling, and VS follows it from below. When the kick ends VR returns to its DC level, but VS recovers only through the clamp.
- Where VS lands spreads by about 8 mV (one sigma). In the samples examined VS stood between 277 mV and 320 mV at the end of the kick, against a DC level of 336 mV. The DC offset between VR and VS is small beside this (2.7 mV sigma).
- Both parts of the circuit add to the spread. Six samples with mismatch in srcref alone gave 2.6% to 9.3%, and six with mismatch everywhere except srcref gave 5.0% to 9.9% (the same bench with the other devices' mismatch switched off, scratch runs).

## Fix

Not built. The larger lever is the mean: a kick that lands VS on its DC level instead of 20 mV under it (less kickback into VR, or a sink ratio that stops at VR) would bring the mean plus three sigma to about 7% at the present spread. The spread itself needs longer devices in the kick path, whose minimum-length PMOS and NMOS mirrors set the landing point. The row standby_entry_mc stays open until then.
