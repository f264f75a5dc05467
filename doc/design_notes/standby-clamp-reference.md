# Standby clamp reference with its own shared switches

The first standby bench at tt put the clamp at 266 mV and the rows 47 mV (17.7%) under it, while the replica in the macro sat at 235 mV. The reference row of the bench had a whole srcref of its own, so its write header node floated up with one row instead of sixteen, and the write pull-up fed more current into VL than in the macro.

Fix: the reference row in `benches/clampref.spice` sees the standby conditions of a macro row, RGX at ground and a one-sixteenth share of the off write header, as the replica row does. The clamp at tt is now 240 mV, and the rows land within 1.9% of it (standby bench, CI run).
