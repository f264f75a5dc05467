# Wordline rise was slower than 150 ps

The first wldrv had a 1.2 um L=0.2 PMOS in the wordline inverter, and the WL rise from 10 to 90% was 163 ps at tt with 16 bitcells on the line (wldrv_tb, schematic). Most of the SEL_N to WL delay also sat in the second inverter, whose slow falling output drives the gate of the wordline inverter and so stretches the WL edge.

We widened the PMOS to 1.6 um and the NMOS to 0.6 um. The first delay PMOS was shortened from L=0.5 to L=0.25 at the same time, which took delay out of the first stage, and the WL rise came down to 137 ps at tt with the fall at 95 ps. That PMOS later went back to L=0.35 for the SEL_N load, which moved the WL edges by less than 5 ps (140 ps rise at tt).
