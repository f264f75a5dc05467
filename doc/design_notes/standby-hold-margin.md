# Hold noise margin at the standby level

In standby every row ties VL1 and VL2 to the shared node VS, so a cell holds its data on VDD less the DC level of VS. The retention bench reads the array back 1 us after entry, long before the sources settle at the cold corners, and no bench held a cell at the settled level. The hold_snm bench and the row standby_hold_snm measure the cell's hold noise margin there.

## The level

The level is the operating point of VR in srcref, with SLP high and KICK low through the bench's pin drivers, and the eight replica cells on VR as in the macro. VR carries one thirty-second of the bias with one clamp unit and eight cells, which is one thirty-second of the array with its 32 clamp units, so its DC level is that of VS under the whole array. The bench holds no array, so its own VS lacks the cells' leakage and is not the level. Taking VR keeps the bench small and still follows the reference and its mismatch in each sample.

The replica cells hold alternate states through 1 ohm from their high node to VDD, as read_snm holds its neighbours, so the operating point cannot settle at their metastable point.

## The butterfly

The cell under test has WL at 0 V and its bitline on a colio with PRE_N low, as the array sits in standby. The butterfly draws currents from the sources that VS never carries, so the cell's sources sit on a bench source that the deck sets to VR's operating point before the two sweeps. Both sweep files carry the applied level and VR at every point, and the script rejects a run where they differ by more than 1 mV. The margin comes from the same butterfly code as read_snm.

## Results

From `signoff sim signoff/enkfivetsram.toml hold_snm --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2`, 40 samples a corner, schematic.

| Corner | Level (mV), range | SNM (mV), range | SNM mean - 3 sigma (mV) |
|---|---|---|---|
| tt | 333 to 343 | 348 to 378 | 350 |
| ss_cold | 385 to 399 | 284 to 309 | 276 |
| ff_hot | 328 to 343 | 332 to 381 | 331 |
| sf_cold | 330 to 342 | 283 to 315 | 274 |
| fs_hot | 327 to 346 | 272 to 311 | 273 |

Without mismatch the level is 337 mV at tt and 391 mV at ss_cold, and 334.8 mV at ff_hot against VR 334.7 mV in the leakage bench of the whole macro. A run at tt, ss_cold and sf_cold with gmin at 1e-15 S gave the same level and margin to 0.01 mV, so the simulator's gmin does not set the level. One sample takes 2.2 s of analysis on average and 2.7 s at most.

The settled level stays below 0.4 V at every corner, below the 0.5 V or more that the design review allowed for at cold (Review of the first landed macro), and the margin keeps more than 200 mV above the row's 50 mV. How long the sources take to reach this level at the cold corners is not measured here.
