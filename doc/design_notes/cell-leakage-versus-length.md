# Cell leakage versus channel length

The bitcell5t cell holds its data in standby with the wordline low, the bitline precharged to VDD and both sources VL1 and VL2 at the standby clamp. In either state one pull-up and one pull-down are off with about 1 V across them. Holding 1 (node A high), P12 and N11 leak. Holding 0, P11 and N12 leak, and N13 sits between the bitline at VDD and node A. The channel lengths of the cell were chosen from a sweep of this leakage at ff_hot, where it is largest.

## The sweep

`make r4` runs the deck `sweeps/r4_leakage.sp` in ngspice and writes `build/r4/leakage.csv`. The deck carries its own copy of the bitcell5t topology with the kit's sg13_lv devices, so that the lengths can be parameters. The widths stay at the cell's values (P11 and P12 0.15 um, N11 and N12 0.30 um, N13 0.22 um). First the pull-up length is swept over 0.13, 0.20, 0.30, 0.40 and 0.50 um with the NMOS at 0.13 um. Then N11, N12 and N13 are swept together over the same lengths with the pull-ups at 0.5 um.

Every point holds four cells on their own supplies: holding 1 and holding 0, with the sources at the 0.30 V clamp and at 0 V. The states are set with `.nodeset` and the operating point is solved with abstol and gmin at 1e-16, since the default 1 pA tolerance is near the currents being measured. The script rejects any cell whose nodes do not show the intended state. For the chosen lengths a 50 ns transient from `.ic` gave the same currents as the operating point to the printed digits.

The per-bit figure counts every cell terminal by magnitude and takes the worse state:

figure = I(VDD) + |I(sources)| + |I(BL)|

The deck also prints the wordline and VSS currents. The wordline carries 4.7 pA of gate-induced leakage from N13 when node A is high, and the VSS (bulk) current is about 0.1 pA. Neither is in the figure.

## Results

All figures are from `make r4`, schematic devices at ff_hot (mos_ff, cap_bcs, res_bcs, 1.32 V, 85 C). The currents are those of the worse state with the sources at 0.30 V. The whole ngspice run takes under 1 s of CPU.

Pull-up length, NMOS at 0.13 um:

| P length (um) | I(VDD) (pA) | I(sources) (pA) | I(BL) (pA) | Figure at 0.30 V (pA) | Figure at 0 V (pA) |
|---|---|---|---|---|---|
| 0.13 | 729.4 | 726.9 | 2.4 | 1459 | 3453 |
| 0.20 | 567.0 | 564.6 | 2.4 | 1134 | 2906 |
| 0.30 | 395.9 | 393.5 | 2.4 | 792 | 2531 |
| 0.40 | 322.3 | 319.8 | 2.4 | 645 | 2383 |
| 0.50 | 284.7 | 282.3 | 2.4 | 569 | 2311 |

NMOS length (N11, N12 and N13), pull-ups at 0.5 um:

| N length (um) | I(VDD) (pA) | I(sources) (pA) | I(BL) (pA) | Figure at 0.30 V (pA) | Figure at 0 V (pA) |
|---|---|---|---|---|---|
| 0.13 | 284.7 | 282.3 | 2.4 | 569 | 2311 |
| 0.20 | 660.9 | 658.4 | 2.4 | 1322 | 7261 |
| 0.30 | 1284.1 | 1281.6 | 2.4 | 2568 | 15258 |
| 0.40 | 1706.5 | 1704.1 | 2.4 | 3413 | 20525 |
| 0.50 | 1954.9 | 1952.4 | 2.4 | 3910 | 23479 |

The two device types move in opposite directions. A longer PMOS leaks less, by a factor of 2.6 from 0.13 to 0.50 um, and the gain flattens above 0.4 um. A longer NMOS leaks more, by a factor of 6.9 over the same range, which points to the reverse short-channel effect of this kit (a lower threshold in the long-channel NMOS). With the sources at 0.30 V the two states are within 0.5% of each other, and holding 1 is the worse by about 2 pA.

The clamp matters as much as the lengths. At the chosen lengths, sources at 0 V give 2311 pA against 569 pA at 0.30 V. The clamp gives the off pull-down a reverse body bias of 0.30 V and takes 0.30 V off the drain voltage of every off device. It also lifts node A of a 0 cell to 0.30 V, so N13 sits at -0.30 V gate to source, and the bitline current of a 0 cell falls from 435 pA to 2.5 pA.

## Chosen lengths

The cell uses 0.5 um pull-ups and 0.13 um NMOS, which is the lowest-leakage point of both sweeps. The long pull-up also keeps P11 weak against a 0 write and lowers the opposite trip with VL2 at RGND. The NMOS stay at the minimum length even though a longer channel would reduce threshold mismatch for the write-1 margin, because 0.20 um already costs 2.3 times the leakage. Any mismatch gain for the write-1 margin must therefore come from width and area, not length.

## Against the standby budget

The standby row allows 400 pA per bit at ff_hot for the cell, its share of the column circuits and its share of the row driver. Counted as above, the chosen cell alone gives 569 pA, which exceeds the whole row before anything else is added.

That sum counts the same current twice, because what enters from VDD leaves through the sources. In the macro the sources are held by the clamp diode to VSS, so the source current appears on neither VDD nor RGND, and the bitline current is drawn from VDD through the precharge device. The part of the cell that the standby figure I(VDD) + |I(RGND)| of the column slice sees is therefore I(VDD) + |I(BL)|, which is 287.1 pA at the chosen lengths. That leaves 113 pA per bit for the column circuits, the row driver share and any margin. The leakage bench on the extracted slice gives the binding figure.
