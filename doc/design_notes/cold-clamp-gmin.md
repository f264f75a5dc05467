# The cold standby clamp is close to the simulator's gmin

At ss_cold the DC sweep of one standby row in the powerup bench put the clamp at 169 mV, while the row prototype's operating point had put the replica near 0.59 V. At -40 C each cell leaks well under a picoampere, and ngspice adds its default gmin of 1 pS from every node to ground, which carries 0.2 pA at 0.2 V. In that regime the level found depends on the solver, not only on the devices. At tt, ff_hot and fs_hot the cells leak tens to hundreds of picoamperes and gmin does not matter.

No change is made in this cut, because a different gmin touches every bench. The standby figures at ss_cold and sf_cold are therefore not trusted and stay on the pending list. The next step is to rerun the standby, powerup and leakage benches with gmin well under the leakage (the cell leakage sweep already uses 1e-16 S) and compare.
