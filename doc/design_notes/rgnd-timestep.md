# Time step too small at RGND

Writing a distinct word at each address stopped the rw bench in write phase one with "Timestep too small ... trouble with node rgnd". The same stop came back in the standby bench at an entry, in the power-up ramp (there at a pin driver's input), and about 2 ns into a run started with uic when the method was trap. It did not depend on the solver: gear and trap, KLU and ngspice's own sparse solver, reltol 1e-3 and 1e-4, a larger iteration limit per time point and a series resistor in the RGND decoupling all stopped sooner or later, only at other times.

The named node was not the cause. With every block joined to the bench's RGND through its own 1 ohm resistor, so that the node held nothing but resistors, the stop still named rgnd, which is only the first node that the convergence test reports. A raw dump of the run just before the stop showed one node far outside the rails: the first internal node of srcref's bias stack at -6.2 V. That stack was twelve PMOS of 0.15 by 100 um in series, each with about 100 fF of gate area against a channel that conducts nanoamperes, and the model gives nonsense at that length once the node is pushed off its DC level.

The stack is now built from the leaf pstack, ten PMOS of 0.15 by 10 um in series, twelve times over. The total length and so the bias current are unchanged. With it, the run that stopped at 2.5 ns with trap and the rw deck that stopped at 52 ns with gear both ran through (scratch copies of the signoff rw deck at tt, schematic), and the macro benches went back to reltol 1e-3 with KLU.

No device of the project is longer than 20 um now (srcref's MGR, a gate-current trim). Leakage runs of the kit's devices at lengths past 20 um should be checked against the kit's own range before they are used.
