# Stacks instead of long NMOS in colio and sense

We first gave the off devices of colio and sense long channels, as one would in a classic process. The single-device runs at ff_hot (deck `leak_dev.sp`, schematic devices) showed that this works for the PMOS only. A 0.15 um wide sg13_lv_nmos with VDD across it and the gate at 0 leaks 0.53 nA at L = 0.13 um, 3.5 nA at L = 0.3 um and 6.0 nA at L = 1 um, while the PMOS falls from 0.71 nA to 0.056 nA over the same range.

Every NMOS that is off in standby in these two blocks is therefore of minimum length and stacked. Two minimum devices in series leak 0.16 nA and three leak 0.10 nA (deck `leak_stack.sp`). PMOS devices that are off in standby get a long channel instead.
