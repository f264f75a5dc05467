# SEL_N to WL delay depends on the SEL_N load

The wordline driver was first sized with 8 fF of gate on SEL_N, and gave 292 ps from SEL_N falling to WL rising at ff_hot (wldrv_tb, schematic). In the decoder path bench, where SEL_N carried no source driver, the same delay was only 241 ps at ff_hot (decode_tb, schematic), below the 250 ps that the row source driver needs. A lighter SEL_N falls faster, so the first delay inverter starts to switch earlier relative to the 50% point of SEL_N. The source driver as drawn has only about 3 fF on its SEL_N input (a 1.2/0.6 inverter).

We lengthened the slow PMOS of the first delay inverter from L=0.25 to L=0.35. With the source driver's own input inverter as the load (wldrv_light_tb) the delay is now 299 ps at ff_hot, and with 8 fF (wldrv_tb) 333 ps. The decoder path bench, now with a source driver input on every SEL_N, gives 300 ps at ff_hot (decode_tb). Both wldrv benches are kept, so that either load can be checked.
