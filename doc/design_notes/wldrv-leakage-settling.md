# Wordline driver leakage must be read after a long hold

In the first wldrv bench the standby current of a row read 7 nA at tt a few nanoseconds after PA and PB fell, against 0.05 nA from a DC operating point (wldrv_tb and wl_op, schematic). When PA and PB fall, the nodes between the NAND3 NMOS are pushed about 0.34 V below ground through the gate overlap. With WLEN low, the top NMOS then conducts from SEL_N until leakage brings those nodes back, which takes about 100 ns at tt.

The leakage bench (wldrv_leak) therefore holds each input state for 2 us from its operating point and averages the last 200 ns. Benches that report standby current after an address change need a similar hold.
