# Wordline rise was slower than 150 ps

The first wldrv had a 1.2 um L=0.2 PMOS in the wordline inverter, and the WL rise from 10 to 90% was 163 ps at tt with 16 bitcells on the line (wldrv_tb, schematic). Most of the SEL_N to WL delay also sat in the second inverter, whose slow falling output drives the gate of the wordline inverter and so stretches the WL edge.

We widened the PMOS to 1.6 um and the NMOS to 0.6 um, and shortened the first delay PMOS from L=0.5 to L=0.25, which took delay out of the first stage and left the total at 292 ps at ff_hot. The WL rise is now 137 ps at tt and the fall 95 ps.
