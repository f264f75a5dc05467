# Gate current of devices that are on in standby

An early colio selected the data in the pull-down stack with a 0.8 um NMOS gated by D_N. With D low that device is on in standby, and the whole block drew 0.61 nA at ff_hot (deck `leak_split_colio_ff_hot.sp`, schematic), of which 227 pA was gate tunnelling of that one device. An on NMOS of 0.15/0.13 draws only 10 pA, and a long one much more (1.2 nA at 0.15/1.0, deck `gate_leak.sp`).

We moved the data selection to the gate of the pull-down. A minimum transmission gate passes WE to PD when D is low and a minimum NMOS holds PD low when D is high, so the three wide pull-down devices are off in standby whatever D holds. Colio now draws 253 pA with D high and 280 pA with D low at ff_hot (deck `leak_ff_hot.sp`, schematic). The same rule holds for the sense: a device that is on in standby is of minimum size.
