# SEN closed late after SAE fell

SAE and PRE_N both leave the controller at the falling clock edge, so the sense latch must close before the bitline, now being precharged, passes the sense trip. With SEN built like the other outputs (a small NAND2 and three inverters) it fell 245 ps after SAE at tt and 389 ps at ss_cold (delaylines_tb, schematic).

SEN is now a NAND2 with 1.2 um NMOS and 1.6 um PMOS driving the output inverter directly. Its input loads on WLEN and SAE are small enough for their drivers, and SEN falls 140 ps after SAE at tt and 213 ps at ss_cold (delaylines_tb, schematic). Whether this is soon enough depends on the precharge strength and on the sense trip, and is judged in the column benches.
