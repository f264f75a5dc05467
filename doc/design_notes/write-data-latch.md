# Write power with the data changing in every write

## What failed

The activepower bench used to write the inverse checkerboard in the read order, so the word changed in only 10 of its 15 write-to-write steps. With the rows written in an order whose parity alternates, every D bit changes before every write, and the write figure rose above the 150 uW of the specification.

| Write stream at 50 MHz, tt | Power |
|---|---|
| word changes in 10 of 15 steps | 148.4 uW |
| every D bit changes before every write | 158.7 uW |

Runs: activepower, CI run of commit 2d243ff (first row), and signoff sim at tt with the new write order on the circuits of that commit (second row), every column and row driver drawn and extracted, kit cells extracted.

## Cause

DR was 16 flops (sg13g2_dfrbpq_1) clocked by the write clock gate. Their master latches were open whenever the gate's output was low, which is nearly all the time, so every change of D switched the input stage and both master nodes at once, and the next write edge switched the slave, DR, its wire and the colio input. A scratch deck of the controller alone (kit cells as schematics, the activepower stimulus, 7 fF on each DR, 5 fF on the other outputs) gives the split.

| Controller alone, writing | Power |
|---|---|
| D changing before every write | 60.4 uW |
| D held | 37.1 uW |

## Fix

DR is now 16 latches (sg13g2_dllrq_1) that are transparent while GATE_N is low, and one sg13g2_or3_1 drives GATE_N from CLK, WDRV and the inverse of the write request. The latches open in the low phase before a write, once WDRV of the last write has fallen, and hold from the rising edge of CLK until the write drive has ended. While they are closed, which is through every read, every idle cycle and standby, a change of D switches only the latch input stage. WDRV is an input of the controller for this reason: if the latches opened on CLK alone, DR could change while the columns still drive their bitlines at the end of a write.

| Figure, tt | Flops | Latches | Run |
|---|---|---|---|
| activepower write, every D bit changing | 158.7 uW | 144.3 uW | activepower, signoff sim at tt |
| activepower read | 129.5 uW | 129.5 uW | activepower, signoff sim at tt |
| rw, mixed reads and writes | 105.8 uW | 102.0 uW | rw, signoff sim at tt |

The CI run of commit a360d09 gave the same latch figures, with 0 errors in rw and retention at all five corners. The latches close from CLK through one gate rather than through the write clock gate, so the hold time of D is shorter at every corner (design note on the hold time of D).

## Tried first

A pulsed latch (sg13g2_dlhrq_1) on a pulse cut from the write clock gate's output by a sg13g2_dlygate4sd1_1 and a sg13g2_nor2b_1 never opened: the pulse peaked at 0.14 V in the scratch deck. A pulse wide enough to write the latch would also have added its width to the hold time of D. Latches opened by CLK low alone took 49.1 uW in the scratch deck, but left the race at the end of a write that WDRV now closes.
