# Active power with the drawn views

## What failed

With the drawn column and row source driver in all 16 positions and the controller's kit cells taken from their extracted layouts, a write in every cycle at 50 MHz takes more than 150 uW at tt.

| Access in every cycle | Power at tt | Limit |
|---|---|---|
| write | 166.8 uW | 150 uW |
| read | 137.3 uW | 150 uW |

Run: activepower (signoff/activepower.toml), signoff sim at tt on the circuits of commit 8c5baa7 and the CI run of commit 036e898 alike, every column and row source driver extracted, kit cells extracted, 1,278 CPU-seconds. The inputs come through kit buffers (sg13g2_buf_1, CLK through sg13g2_buf_4) on a supply of their own, behind 500 ohm, and each Q drives a sg13g2_buf_1 input and 5 fF. The words are the checkerboard written over its inverse, so every bit of each written row flips, then read back; both runs step the address through every bit. Power is VDD times its current plus 0.2 V times the RGND current, over each run of 16 cycles.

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

A write costs 29.5 uW more than a read, most of it in the controller, whose write data register is clocked only in writes.

## Where the power goes

A scratch copy of the activepower run folder put each group of blocks on a supply of its own at VDD, with the circuits unchanged, and gave the same totals as the run. 0 V sources in series with each group's supply pins slowed the deck many times over, so separate sources were used. The delay lines' split by stage is from a second copy run over the first four writes (30 to 110 ns).

| Block | Writing | Reading |
|---|---|---|
| sram_ctrl | 67.3 uW | 27.1 uW |
| delaylines | 36.9 uW (WPH stage 13.6, WDRV 13.9, WLEN 6.2, phase chain 2.3, request chain 1.0) | 40.3 uW |
| srcref (VDG and VDX, so the accessed row's driver gates, its VL1 and the wordline drivers' last stages) | 24.1 uW | 14.0 uW |
| columns 1 to 15 | 22.9 uW | 38.1 uW |
| prectl | 6.8 uW | 6.1 uW |
| predec and wldrv on VDD | 5.3 uW | 5.1 uW |
| slice on VDD | 1.5 uW | 2.6 uW |
| RGND | 2.1 uW | 4.2 uW |
| Total | 166.8 uW | 137.4 uW |

The controller alone (a scratch deck with the same stimulus and kit buffers, kit cells extracted, 5 fF on each output) takes 66.8 uW writing and 27.4 uW reading. The 16 write data flops and their clock gate take 41.0 uW of the write figure, 23.7 uW of it with D held still, so the rest is the data itself.

## Attempts

| Attempt | Writing | Reading | Run |
|---|---|---|---|
| Read and write pulses from clock gates (sg13g2_slgcp_1 on CLK, enabled by the read or write request, the write one shared with the data register) in place of the four toggle flops and their XORs | 157.5 uW | 129.2 uW | activepower, signoff sim at tt in a worktree of commit 036e898 with only the controller changed, 0 errors; its new and3_1 and nor4_1 ran as kit schematics |
| The same, with the WPH and WDRV stages and the taper stage before each at half width (WPH 4.5/1.6 um, WDRV 3.6/1.3 um) | 154.7 uW | 129.2 uW | activepower, signoff sim at tt in the same worktree, 0 errors |

Neither attempt is built into the macro yet. The clock gates move the access pulses by up to 0.2 ns and the smaller stages slow the WPH and WDRV edges, so every macro bench must first run at every corner, and with RST_N in the enables the reset test must show the pulses at rest.

## Open

The write run is 16.8 uW over and pending (activepower:spec:write_power). Besides the controller, the WPH and WDRV stages drive 16 rows and 16 columns from one driver each, and take 27.5 uW of a write between them.
