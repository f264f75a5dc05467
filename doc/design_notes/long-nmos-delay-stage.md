# Long-channel NMOS made poor delay elements

Long channels looked like a cheap way to slow the chain stages, but the single-device runs (char and charl decks, single kit devices) showed that SG13G2 sg13_lv_nmos gets leakier as L grows. At ff_hot a 1 um wide device leaks 1.9 nA at L=0.13 and 13 nA at L=0.5, while its on-current falls only from 580 uA to 280 uA. Its corner spread also shrinks with L. From tt to ss_cold the current drops to 0.58 of tt at L=0.13 but only to 0.83 at L=1, while the cell read current drops to 0.68 (cellcur deck). A chain of long NMOS would therefore not slow down at ss_cold the way the bitline discharge does, and it raised the standby current of the delay lines to 165 nA at ff_hot (delaylines_leak, schematic).

We use strings of minimum-length NMOS for the slow falling edge and L=0.3 PMOS for the slow rising edge. Long-channel PMOS behave as expected (1 um at L=0.5 leaks 0.32 nA at ff_hot). Only the standby kick chain keeps long devices in both polarities (L=3.75), because its delay must not depend much on the corner and it toggles only on standby entry and exit.
