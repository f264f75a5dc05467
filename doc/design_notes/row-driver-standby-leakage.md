# Row driver leakage set the standby clamp

With two stacked diode-connected NMOS as the clamp, one standby row of 16 cells sat at 143 mV at ff_hot instead of near 300 mV, and a third diode moved it only to 152 mV. Removing devices one group at a time in the DC sweep showed why: the RGND switches of the row (MR1, MR2) leaked from VL into the shared RGX node, which floated about 25 mV above RGND, so each switch saw almost no negative gate drive. The write pull-up MW1 pushed current the other way from the floating write header node.

Fix: RGX is tied to ground in standby by a small NMOS in srcref, so the row switches see -0.2 V from gate to source and their leakage drops by decades. The leak of the shared switch MRX then flows from ground to RGND, once for the whole macro. The shared write header MHX became a long-channel device (12/0.5 um). The tie gate is driven by SLP directly, because an inverter between VDD and RGND with its input low conducts through its NMOS, which then sees 0.2 V of gate drive.
