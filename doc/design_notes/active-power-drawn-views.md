# Active power with the drawn views

## What failed

With the drawn column and row source driver in all 16 positions and the controller's kit cells taken from their extracted layouts, a write in every cycle at 50 MHz takes more than 150 uW at tt.

| Access in every cycle | Power at tt | Limit |
|---|---|---|
| write | 166.8 uW | 150 uW |
| read | 137.3 uW | 150 uW |

Run: activepower (signoff/activepower.toml), signoff sim at tt on the circuits of commit 8c5baa7, every column and row source driver extracted, kit cells extracted, 1,278 CPU-seconds. The inputs come through kit buffers (sg13g2_buf_1, CLK through sg13g2_buf_4) on a supply of their own, behind 500 ohm, and each Q drives a sg13g2_buf_1 input and 5 fF. The words are the checkerboard written over its inverse, so every bit of each written row flips, then read back; both runs step the address through every bit. Power is VDD times its current plus 0.2 V times the RGND current, over each run of 16 cycles.

## Cause

rw, the bench of the locked active power row, gives 116.2 uW with its mix of reads and writes (CI run of commit d679a82), because it simulates columns 1 to 15 and row drivers 1 to 15 as schematics. Their leaves lost their wire loads when they were drawn, since the extracted slice carries them, and column.spice puts back only the bitline, wordline and source-line wires. The kit cells of the controller run without their internal wiring. The wires that rw leaves out, from the extraction of the activepower run:

| Net | Wire capacitance | Switches |
|---|---|---|
| colio PD | 4.9 fF | every 0 written |
| colio WE (WDRV) | 3.7 fF | every write |
| sense SAE (SEN) and its inverse | 6.4 and 8.4 fF | every read |
| sense X, Z and Q | 5.0, 6.2 and 5.2 fF | every bit that changes |
| rowsrc RPH, WPH | 4.2, 4.8 fF | in every row, each read or write |
| rowsrc w1n, ih1, ih2, sel | 10.0, 8.1, 7.7, 9.7 fF | the written row |

A write costs 29.5 uW more than a read. The write data register alone accounts for most of it: its 16 sg13g2_dfrbpq_1 take about 32 fJ of clock energy each in a write cycle, 0.51 pJ or 25.6 uW at 50 MHz (the kit's Liberty tables at 1.2 V and 25 C, CLK rise and fall energy at the lowest slew; not a run of ours). A read clocks only the nine flops of the cycle state and the address.

## Open

The write run is 16.8 uW over and pending (activepower:spec:write_power). No fix is built yet. The share of each block other than the write data register is not measured yet.
