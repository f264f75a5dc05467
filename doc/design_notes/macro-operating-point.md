# Macro operating point settles on metastable cells

The first whole-macro transient spent minutes in gmin stepping, and the operating point it found had every cell with both nodes near 0.52 V, and the replica row near 0.69 V. `.nodeset` did not help, because gmin stepping walks away from it.

Fix: the decks give `.ic` on the high node of each cell only (`benches/macro_ic.spice`). The transient's operating point holds those nodes at VDD, where each cell's own PMOS holds them, and leaves the low node free to follow its source. The replica row then starts at its true DC level (235 mV at tt, checked against a separate DC sweep). DC sweeps, where `.ic` does not apply, hold the high nodes through 1 ohm instead (`benches/clampref.spice`, the read_snm neighbours).
