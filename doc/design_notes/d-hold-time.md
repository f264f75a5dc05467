# Hold time of D

The controller registers D in DR on the output of the write clock gate, which rises a gate delay after CLK. A register that launches D from the same CLK edge can change D before that output has risen, so DR can take bits of the next cycle's word. Only a comment in the RTL said that D must hold.

## Fix

The macro keeps the clock-gated register, because clocking DR on CLK itself would clock 16 flops in every cycle. The hold time is measured and given beside the pin table in the README. The dhold bench drives the controller, loaded by the delay lines, predecoders, prectl and 16 colio, with a write in every cycle. Each D bit is released at its own delay after the second and third CLK edge, on a 25 ps grid from about -140 ps to 640 ps, and the d_hold row prints the least delay from which every later release left DR at its old value.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| D hold after CLK (ns) | 0.287 | 0.471 | 0.195 | 0.385 | 0.375 |

Run: dhold, signoff sim at each corner, schematic with the controller's kit cells as schematics. Extracted kit cells would add their wire loads, which this row does not include.
