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

## Fix

Three changes take the write figure under the limit without touching a drawn leaf. The last row is the macro as built.

| Change | Writing | Reading | Run |
|---|---|---|---|
| None (as failed) | 166.8 uW | 137.3 uW | activepower, CI run of commit 036e898 |
| Read and write pulses from kit clock gates (sg13g2_slgcp_1 on CLK, enabled by the read or write request and RST_N) in place of the four toggle flops and their XORs; the write gate also clocks DR | 157.5 uW | 129.2 uW | activepower, signoff sim at tt, controller alone changed |
| The same, with the WDRV stage and its taper at half width (3.6/1.3 um) and the WPH stage at half width | 154.7 uW | 129.2 uW | activepower, signoff sim at tt |
| The same, with WPH gated per group of four rows by the predecoded PB lines (wphgate), and the WPH stage of the delay lines cut to one 1.2/0.5 um inverter that drives only the four group gates | 148.0 uW | 129.3 uW | activepower, signoff sim at tt, 0 errors |
| The same, with a tie PMOS on each group gate's stack node (design note on the floating stack node in the WPH group gates) | 148.4 uW | 129.3 uW | activepower, CI run of commit 87de60a, 0 errors |

The clock gates remove about 9 uW of flop clocking from every access. The group gates cut the switched WPH load from 16 row driver inputs with their drawn wiring and 30 fF of wire along the rows to 4 inputs and an 8 fF group wire, plus the gate inputs and 10 fF of wire to them. The WPH path keeps four stages from the chain tap to the row (NAND2 and inverter in the delay lines, NAND2 and inverter in wphgate), as many as the NAND2 and three-inverter taper had. RPH still drives all 16 rows from one stage, because the read figure meets the limit and RPH sets the start of the read assist.

The clock gates start the access pulses up to 0.2 ns earlier than the toggle flops did (activepower at tt), and both gates are held off while RST_N is low.

This write figure comes from a write order that changes the word in only 10 of its 15 steps. With every D bit changing before every write it was 158.7 uW, which the write data latches brought under the limit (design note on write power with the data changing).
