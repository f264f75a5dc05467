# Voltage across thin oxide in each mode

The first macro ran rowsrc's gate drivers from VDD to RGND and kept them there in standby, so an off PMOS of up to 2 um and srcref's MN2 and MP2 held VDD - RGND (1.52 V at ff_hot) for the whole of standby. Every device of the kit's sg13_lv set is thin oxide, and the plan allows no more than VDD across it in standby.

The fix gates the periphery with its own rail. srcref's header (MGA, MGB) feeds VDG, which is VDD in active mode and is pulled to 0 V by MGD in standby. rowsrc's logic and gate drivers and the last two stages of every wldrv sit on VDG. In standby the drivers' inputs are forced low by SLP, so every switch gate sits at RGND through its driver's NMOS and the kick pull-downs, with no PMOS above it. srcref's RGX switch driver gets a cascode (MP2C, gate at VSS) and a keeper (MN2, gate at VSS) in place of devices that held the full rail.

The table gives the worst gate-source, gate-drain and drain-source voltage of each device class at ff_hot (VDD 1.32 V, RGND -0.2 V). The levels are the rails, with VS at 332 mV, VDG at 0 V and RGX at 0 V in standby as the leakage bench prints them at ff_hot (schematic, the leakage run of the sign-off configuration). Gate-bulk is listed where it is the largest.

| Device class | Mode | Worst Vgs | Worst Vgd | Worst Vds | How long |
|---|---|---|---|---|---|
| rowsrc logic on VDG (MPS1 to MPD1, MNS1 to MND2) | standby | 1.32 V (SEL_N high, source at VDG = 0) | 1.32 V | 0 V | all of standby |
| rowsrc gate drivers MP7 to MP10 | standby | 0 V | 0.2 V | 0.2 V | all of standby |
| rowsrc gate drivers MN7 to MN10, kick pull-downs MK7 to MK10 | standby | 0.2 V | 0.2 V | 0 V | all of standby |
| rowsrc switches MH1, MH2, MR1, MR2 | standby | -0.2 V | -0.53 V | 0.33 V | all of standby |
| rowsrc write switch MW1 (PMOS) | standby | 0 V, gate-bulk -1.32 V | 0 V | 0 V | all of standby |
| rowsrc standby ties MT1, MT2 | standby | 0.99 V | 0.99 V | 0 V | all of standby |
| srcref RGX driver MP2, MP2C, MN2, MN2K | standby | 0.2 V | 0.9 V | about 0.5 V | all of standby |
| srcref RGX switch MRX (thick oxide) | standby | 0 V | -0.2 V | 0.2 V | all of standby |
| srcref headers MHX, MGA, MGB | standby | 0 V | 1.32 V | 1.32 V | all of standby |
| srcref clamp units MCS, MCR, bias stack MLP, splitter MSS | standby | -0.99 V, gate-bulk -1.32 V | 0.33 V | 0.99 V | all of standby |
| srcref kick devices MKS, MKF, MK1 to MK3, MKD | standby | 1.32 V | 1.32 V | 1.32 V | all of standby |
| wldrv output stage MPWL on VDG | standby | 1.32 V | 1.32 V | 0 V | all of standby |
| bitcell | standby | 0.99 V | 1.32 V (access device, BL high) | 0.99 V | all of standby |
| rowsrc gate drivers MN7 to MN10 | active | 1.52 V | 1.52 V | 1.52 V | while the driver holds its switch off, most of each cycle |
| rowsrc read switches MR1, MR2 | active | 1.52 V | 1.52 V | 1.52 V | read phase one and write phase one, about 1 ns a cycle |
| srcref RGX switch MRX (thick oxide) | active | 1.52 V | 1.52 V | 0.2 V | all of active mode |
| bitcell N11, N12 | active | 1.52 V | 1.52 V | 1.52 V | write phase one, while a node sits at VL2 = RGND |

In standby no device holds more than VDD (1.32 V at ff_hot) across its oxide. In active mode the devices that pass RGND see VDD - RGND, 1.52 V at ff_hot, as the specification's RGND rail implies. That is 15% over VDD and lasts as long as the macro is active. It is the plan's own stress, which the specification accepts by asking for a -0.2 V rail. It is not a finding of this change.
