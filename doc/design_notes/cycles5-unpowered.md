# Five-cycle bench without supplies

The five-cycle bench, which times a few cycles of the whole macro for CPU planning, never included benches/supplies.spice. The macro ran unpowered, every node stayed near 0 V, and its CPU figures (39 to 47 s a run) meant nothing. It was found by the crossing runs (design note on the crossing corners), where a powered copy read back correctly and took 128 to 178 s a run.

Fix: the bench includes the supplies and starts as rw does, from the cells' and the bias stack's .ic states with reset held (uic), because its plain operating point failed at ss_cold. No row of the specification reads this bench, so CI does not run it.
