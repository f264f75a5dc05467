# VL1 rises with the wordline in write phase one

In rw the selected row's VL1 rises to VDD in write phase one at about the same time as its wordline, although SEL_N falls 300 to 600 ps before WL rises. The lowest VL1 from WL at 90% to the end of phase one is 0.70 V at tt and 0.45 V at ss_cold (rw bench, schematic, CI run). The path from SEL_N to VL1 goes through the row select inverter and a 0.5 um NAND2 that drives the gate of the 6 um write pull-up, which charges 16 cell sources behind the shared long-channel header.

Every write still lands at every corner, because a 0 cell only starts to flip once VL1 is high, and phase one lasts 1.2 to 2.4 ns. No fix is in this cut. The next rowsrc revision should upsize the select inverter and the NAND2 that drives the pull-up gate, together with the leakage work on the same block. That change has not been simulated yet.
