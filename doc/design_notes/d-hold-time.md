# Hold time of D

The controller registers D in DR on the output of the write clock gate, which rises a gate delay after CLK. A register that launches D from the same CLK edge can change D before that output has risen, so DR can take bits of the next cycle's word. Only a comment in the RTL said that D must hold.

## Fix

The hold time is measured and given beside the pin table in the README. The dhold bench drives the controller, loaded by the delay lines, predecoders, prectl and 16 colio, with a write in every cycle. Each D bit is released at its own delay after the second and third CLK edge, on a 25 ps grid from about -140 ps to 640 ps, and the d_hold row prints the least delay from which every later release left DR at its old value.

DR is now a set of latches that close on CLK through one gate (design note on write power with the data changing), which shortened the hold time at every corner.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| D hold after CLK, DR flops on the write clock gate (ns) | 0.287 | 0.471 | 0.195 | 0.385 | 0.375 |
| D hold after CLK, DR latches (ns) | 0.210 | 0.344 | 0.166 | 0.251 | 0.299 |

Runs: dhold, signoff sim at each corner, schematic with the controller's kit cells as schematics (flops: CI run of commit 2d243ff). Extracted kit cells would add their wire loads, which this row does not include.
