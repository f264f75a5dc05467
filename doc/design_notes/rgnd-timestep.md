# Time step too small at RGND

Writing a distinct word at each address stops the rw bench with "Timestep too small ... trouble with node rgnd". The same stop comes in the standby bench at an entry, in retention, and in the power-up ramp (there at the clock pin or a pin driver's input). This is not cured. The facts below narrow it.

It does not depend on the solver. Gear and trap, KLU and ngspice's own sparse solver, reltol 1e-3 and 1e-4, a larger iteration limit per time point, a tighter or looser abstol and vntol, and a series resistor in the RGND decoupling all stopped sooner or later, at other times. Each change moves the stop, and a single run that passes a given time proves little.

The named node is not the cause. With every block joined to the bench's RGND through its own 1 ohm resistor, so that the node held nothing but resistors, the stop still named rgnd. It is only the first node that the convergence test reports.

A raw dump just before one stop showed the internal nodes of srcref's bias stack far outside the rails: the twelve PMOS of 0.15 by 100 um in series left a node at -6.2 V. We tried a stack of 0.15 by 10 um devices instead, first with the gates on VS and then on VSS (432 devices for the same current). It removed the stops of two scratch runs (trap at 2.5 ns, and gear at 52 ns, scratch copies of the rw deck at tt, schematic), but a CI run with it still stopped rw at tt, ff_hot and sf_cold and retention at tt, ff_hot and sf_cold. In that run's rw deck at ff_hot, a dump before the stop at 111.8 ns showed every node inside the rails and the delay lines' phase chain (ph15 to ph19) switching, and the stack's nodes left the rails only in the first picoseconds after the uic start (-35 V at 0.2 ps). The 432-device stack also made one write_margin sample take 208 CPU-seconds instead of 21, so it was taken out again and the twelve 100 um devices are back.

Part of the stops come from the start of runs with uic. There every node starts at 0 V, and the bias stack's inner nodes, which carry nanoamperes through 100 fF of gate, are thrown tens of volts outside the rails in the first steps. benches/bias_ic.spice now starts them near their level. With it the access deck at ff_hot, which stopped at 1.76 ns, runs through (1.40 ns access, signoff sim), and rw at tt writes and reads back every address with 0 errors (signoff sim). The standby deck has no uic and still stops at 111.7 ns at tt, so there is at least one more cause.

Stops that remain are listed in signoff/pending under the rows they leave unmeasured. The next step is to bisect a stopping deck by block, with the same dump before each stop, to find the device whose model fails to converge.
