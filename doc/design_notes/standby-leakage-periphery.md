# Standby leakage is set by the periphery at ff_hot

The leakage bench (colslice with 15 more cells on each row, ff_hot, schematic) gave 4130 pA per bit, against 400 pA. The cells alone account for about 290 pA per bit (cell leakage note). The rest comes from circuits that stay powered in standby with a full supply across an off device.

| Supply | Current (nA) | Main contributors |
|---|---|---|
| slice VDD | 35.2 | row 0 driver logic and gate drivers, colio, sense, cells |
| slice RGND | 22.7 | row 0 gate drivers, which run from VDD to RGND and hold 1.52 V across an off PMOS |
| shared VDD, one sixteenth | 3.6 | srcref, replica row |
| shared RGND, one sixteenth | 4.6 | the shared RGND switch, 24 um with 0.2 V across it |

A minimum sg13_lv PMOS leaks about 3.6 nA per um at ff_hot, so a few um of gate-driver PMOS already exceed the whole row's budget of 6.4 nA per slice. The next step is to gate the row driver's logic and gate drivers in standby (their outputs are held by the standby pull-downs alone), to use long-channel PMOS in the gate drivers, and to stack the shared RGND switch. The row stays open until that is done and the slice is drawn and extracted.
