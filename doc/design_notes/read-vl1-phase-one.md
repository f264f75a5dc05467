# VL1 in read phase one

The access bench at ff_hot gave a VL1 peak of +41 mV in phase one of a read of 0x0000, against 0 mV (row read_vl1_phase_one), while tt gave -15 mV. A scratch copy of the access deck at ff_hot (schematic with the extracted slice, part 0) showed the cause: the shared RGX node rose from -0.199 V to -0.026 V while the row's 16 cells pulled their read current into VL1. The stacked RGX switch of srcref (MRX and MRY, 8/0.13 each) dropped 140 mV, MR1 of the row 67 mV, and the bench's RGND 35 mV through its 50 ohm source.

A wider stack of the same devices fixes the drive but not the leakage: at 24/0.13 each VL1 peaked at -33 mV, but the leakage bench's standby current went from 395.9 to 444.4 pA per bit at ff_hot, since the stack sits off with 0.2 V across it for the whole of standby and carries 6.2 nA of the shared block's 6.8 nA from RGND.

Fix: one thick-oxide NMOS of 60/0.45 um (sg13_hv_nmos) replaces the stack. Single devices at 100 mV of drop, scratch DC runs: the thick-oxide device of 10/0.45 gives 37% to 45% of the old stack's current at each of the five corners and 11% of its leakage at ff_hot, so 60 um gives about 2.4 times the drive at two thirds of the leakage.

| scratch run, ff_hot, schematic with the extracted slice | VL1 peak, row 0 | VL1 peak, row 15 | standby leakage per bit |
|---|---|---|---|
| stack 8/0.13 (before) | +41.1 mV | +39.8 mV | 395.9 pA |
| stack 24/0.13 | -32.6 mV | -38.5 mV | 444.4 pA |
| thick oxide 60/0.45 | -29.3 mV | -35.0 mV | 383.8 pA |

The sign-off run's figures at every corner are in the README's results table.
