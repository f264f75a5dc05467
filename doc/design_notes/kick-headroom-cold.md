# Kick follower runs out of headroom at the cold corners

The kick level passes through two PMOS source drops: the follower in srcref sets the rail K one |Vgs| above the replica level VR, and each row's diode-connected kick device drops it again. At ss_cold the replica row sits near 0.59 V and |Vgs| is near 0.5 V, so K would have to reach about 1.1 V from a 1.08 V supply. In the row prototype (16 rows of 16 cells, schematic, ss_cold) K stopped at 0.97 V and the rows reached only 0.35 V at the end of a 10 ns kick, 41% under VR. At tt and ff_hot the same circuit lands within 10%.

The cold levels themselves are uncertain, because the cells leak less than the simulator's gmin carries (design note on the cold clamp and gmin). In the powerup bench at ss_cold the replica sat at 266 mV and the kick reached it, so the headroom limit bites only where the replica settles high. This is not fixed in the first cut, and the standby entry row stays open at the cold corners. Two ways out are a follower stage referenced to an NMOS drop instead of a second PMOS drop, and a lower clamp at cold. The high cold clamp comes from the write header's off current, which at -40 C is comparable to the cells' own leakage and lifts the replica from 0.48 V to 0.59 V, so a stacked header would also help.
