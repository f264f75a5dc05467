# Sense standby current against the bit budget

The first working sense drew 1.20 nA at ff_hot with Q at 1 (deck `leak_ff_hot.sp`, schematic). Divided over the 16 bits of its column, that is 75 pA per bit, most of what the cell leaves of the 400 pA per bit of the specification's standby row. The skewed-inverter PMOS (0.3/0.2, off with BL at VDD) took 470 pA of it, and the two-high NMOS stack of the latch input took 280 pA.

We lengthened the skewed-inverter PMOS to 0.2/0.4, made the latch input pull-down three devices high, and stacked or lengthened the keeper and SAE inverter devices that are off in standby. The sense now draws 0.64 nA with Q at 1 and 0.63 nA with Q at 0 at ff_hot. The price is speed: from the bitline crossing the trip to Q at 50% takes 320 ps at tt instead of 217 ps, and from WL to Q 390 ps instead of 285 ps (deck `column_tt.sp`).
