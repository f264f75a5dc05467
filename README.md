# enkfivetsram

enkfivetsram is a 16-word by 16-bit retention SRAM macro for IHP SG13G2, built from 1.2 V sg13_lv devices. Each bit is a five-transistor cell on a single bitline, whose two pull-down sources VL1 and VL2 are driven per row. The same row driver gives read assist (VL1 at RGND, -0.2 V, in read phase one), write assist (VL1 at VDD and VL2 at RGND in write phase one) and a clamped standby level near a diode drop above ground. A whole word is read or written at once, so there is no column multiplexer and no half-selected cell. A synthesised cycle controller sequences every access from the clock.

```
            CLK RST_N CEN WEN SLEEP A[3:0] D[15:0]
                              |
                         +----------+   PRE_N WLREQ RD WR WE SAE SLP
                         | sram_ctrl|-------------------------------+
                         +----------+   AR[3:0]   DR[15:0]          |
                              |            |          |        +----------+
                         +---------+       |          |        |delaylines| WLEN RPH WPH WDRV SEN KICK
                         | predec x2|      |          |        +----------+
                         +---------+       |          |             | WPH
                              |  PB0..3    |          |        +---------+
                              +----------------------------->  | wphgate | WPH0..3 to rowsrc, 4 rows each
                              |            |          |        +---------+
   +--------+  SEL_N  +-------+   WL  +-------------------------------------+
   | rowsrc |<--------| wldrv |------>|  16 x 16 bitcell5t                   |
   |  x16   |==VL1,VL2=========+=====>|  (column 0 and row 0 driver: colslice)|
   +--------+                         +-------------------------------------+
       |  srcref (shared switches,          | BL x16
       |  kick follower, replica row)  +-----------+    +-------+
       |                               | colio x16 |    | sense |--> Q[15:0]
   RGND -- rgnddecap                   +-----------+    |  x16  |
                                                        +-------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, an access starts at the rising edge |
| RST_N | in | reset, low active, asynchronous |
| CEN | in | chip enable, low active |
| WEN | in | low for a write, high for a read |
| SLEEP | in | standby while high |
| A0..3 | in | word address |
| D0..15 | in | write data |
| Q0..15 | out | read data, held between reads |
| VDD, VSS | supply | 1.2 V and ground |
| RGND | supply | -0.2 V assist rail, through 50 ohm and decoupled on the macro |

A, CEN, WEN and SLEEP are sampled on CLK itself. D is held by the write data latches, which close a gate delay after the rising edge of CLK, so D must be held for 0.34 ns after the rising edge of CLK at ss_cold (0.30 ns at fs_hot, 0.25 ns at sf_cold, 0.21 ns at tt and 0.17 ns at ff_hot; d_hold row of the dhold bench, CI run of commit a360d09, controller's kit cells as schematics, 25 ps steps). A register that drives D from the same clock edge therefore needs a hold delay on D.

Q is the sense stage's output with no buffer (two series 0.15 um PMOS pull it up). The access figures below are for one 1/0.5 um inverter input on each Q, so a larger load slows access and needs a buffer.

## Blocks

Leaf cells are xschem schematics and the assemblies are SPICE. Besides the blocks of the plan, srcref holds what all rows share: the RGND switch, the write header, the gated rail VDG, the shared standby node VS with its clamp and bias, and the kick. prectl holds the precharge until a replica wordline has fallen. wphgate passes WPH only to the group of four rows that holds the addressed row, so a write charges the WPH inputs of 4 row drivers instead of 16. The standby clamp is a row of diode-connected PMOS rather than the plan's NMOS threshold (design note on the shared standby node).

| Cell | Ports | Count |
|---|---|---|
| bitcell5t | BL WL VL1 VL2 VDD VSS | 256, 8 replica cells on VR, 16 dummy cells on the replica wordline |
| colio | BL PRE_N WE D VDD VSS | 16 |
| sense | BL SAE Q VDD VSS | 16 |
| rowsrc | SEL_N RPH WPH SLP KICK VL1 VL2 VS VDX RGX VDG VDD VSS RGND | 16 |
| srcref | SLP KICK VR VS VDX RGX VDG VDD VSS RGND | 1 |
| prectl | PRE_N WR WLD SELD PREC_N VDD VSS | 1 |
| predec | A0 A1 P0 P1 P2 P3 VDD VSS | 2 |
| wphgate | WPH PB0 PB1 PB2 PB3 WPH0 WPH1 WPH2 WPH3 VDD VSS | 1, WPHk to rows 4k to 4k+3 |
| wldrv | PA PB WLEN SEL_N WL VDD VSS VDG | 16, and 1 for the replica wordline |
| delaylines | WLREQ RD WR WE SAE SLP WLEN RPH WPH WDRV SEN KICK VDD VSS | 1 |
| rgnddecap | RGND VSS | 1 |
| column | WL0..15 VL1_0..15 VL2_0..15 PRE_N WE D SAE Q VDD VSS | 15 |
| colslice | WL0..15 VL1_0..15 VL2_0..15 SEL_N0 RPH WPH SLP KICK VS VDX RGX VDG PRE_N WE D SAE Q VDD VSS RGND | 1, drawn |
| enkfivetsram | CLK RST_N CEN WEN SLEEP A0..3 D0..15 Q0..15 VDD VSS RGND | top |
| sram_ctrl | CLK RST_N CEN WEN SLEEP A0..3 D0..15 WDRV PRE_N WLREQ RD WR WE SAE SLP AR0..3 DR0..15 VDD VSS | 1 |

The controller's read and write pulses are CLK through two kit clock gates (sg13g2_slgcp_1) enabled by the sampled request. DR is 16 latches (sg13g2_dllrq_1) that open in the low phase before a write, once WDRV of the last write has fallen, and close at the rising edge of CLK. Outside that window a change of D switches only the latch input stages (design note on write power with the data changing). In the macro, delaylines gates the controller's SAE with WLEN into SEN for the sense latches, and its WDRV drives the WE input of every colio, so that the bitlines stay precharged through write phase one. The columns' PRE_N is prectl's PREC_N.

The column slice (column 0 with the row 0 source driver) is drawn by `layout/colslice.tcl` in Magic (`make layout`), and every macro bench simulates its extracted netlist. signoff/colslice.toml checks its DRC, LVS and read access on its own (design note on the slice layout).

## Results

Figures of the CI run of commit a360d09 (`.ci/run` on a clean clone with an empty HOME; `signoff run` on each configuration, enkfivetsram as the schematic with the extracted column slice at five corners), except where a row names another run. signoff/pending lists what is not met, not measured or not built.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| Write and read back a distinct word at every address, scrambled order (rw.errors) | 0 bits | 0 | all five corners | rw |
| Retention, checkerboard and inverse over 1 us of standby, the rows 70 to 120 mV above the DC clamp at tt after the start from uic (retention.errors) | 0 bits | 0 | all five corners | retention |
| Active power at 50 MHz, reads and writes, rows and columns 1 to 15 as schematics (rw.power_uw) | 150 uW | 102.0 uW | tt | rw |
| Active power at 50 MHz, a write in every cycle with every D bit changing, every column and row driver drawn (activepower.write_power_uw) | 150 uW | 144.3 uW | tt | activepower |
| Active power at 50 MHz, a read in every cycle, every column and row driver drawn (activepower.read_power_uw) | 150 uW | 129.5 uW | tt | activepower |
| Read access, WLEN to Q, last crossing, rows 0 and 15, Q loaded by one 1/0.5 um inverter input (access.access_ns) | 4 ns | 2.373 ns (1.395 ns at ff_hot) | fs_hot | access |
| VL1 in read phase one (access.vl1_p1_peak_mv) | 0 mV | -30.89 mV | ff_hot | access |
| VL1 in read phase two (access.vl1_p2_peak_mv) | 30 mV | 0.46 mV | ff_hot | access |
| Precharge on while a WL is above 10% (access.precharge_wl_overlap_ns) | 0 ns | 0 ns | all five corners | access |
| Write-1 margin, mean - 3 sigma of 40, the held cell a 17th column of the row (write_margin.margin_mv) | 50 mV | 93.7 mV | ss_cold | write_margin |
| Phase-two read SNM, mean - 3 sigma of 40 (read_snm.snm_mv) | 50 mV | 132.7 mV | ff_hot | read_snm |
| Hold SNM at the DC standby level, mean - 3 sigma of 40 (hold_snm.snm_mv) | 50 mV | 353.0 mV | tt | hold_snm |
| Standby current per bit, the column slice with its row driver and a sixteenth of srcref, over 16 bits (leakage.leak_pa_per_bit) | 400 pA | 385.9 pA | ff_hot | leakage |
| Whole macro's standby current per bit (leakage.macro_pa_per_bit) | reported | 2922.6 pA, 1944 pA of it the controller and 312 pA the delay lines | ff_hot | leakage |
| Standby entry once VR has settled after power-up, distance from the DC level 20 ns after entry (standby.entry_dev_pct) | 10% | 7.25% (3.14% at sf_cold, at most 2.65% at the other three) | tt | standby |
| Standby exit, first correct read, Q loaded by one 1/0.5 um inverter input (standby.exit_read_ns) | 10 ns | 7.83 ns | ss_cold | standby |
| VL2 at WL rise in the exit read (standby.vl2_exit_wl_mv) | 30 mV | 1.43 mV | ff_hot | standby |
| Standby entry with mismatch, mean + 3 sigma of 40 (entry.entry_dev_pct) | 10% | 5.85% | tt | entry, `make entry-mc` on the circuits of commit 87de60a, outside CI |
| Standby entry, nominal (entry.entry_dev_pct) | 10% | 0.33% | tt | entry |
| Power-up faults (powerup.faults) | 0 nodes | 0 at all five corners | all five corners | powerup |
| Standby entry after the ramp (powerup.entry_dev_pct) | 10% | 46.9% at tt, 38.9% at ff_hot, 37.9% at sf_cold, 34.4% at fs_hot, 16.1% at ss_cold, not met (pending). Every standby entry before VR has settled after power-up misses, not only the first | tt | powerup |
| Least hold time of D after the rising edge of CLK (dhold.hold_ns) | reported | 0.344 ns (0.210 ns at tt) | ss_cold | dhold |
| Forward source-junction current of a row (junction.row_fwd_ua) | reported | 0.743 uA | ss_cold | junction |
| Slice read access, WL to Q, Q loaded by one 1/0.5 um inverter input (slice_read.access_ns) | 4 ns | 2.014 ns | fs_hot | colslice (extracted slice alone) |

The planted faults kick_chain_short (enkfivetsram) and rowsrc_missing_via (colslice) were both caught in that run. The simulations took 27,680 CPU-seconds in that run against the 12,000 allotted, and the whole of `.ci/run` 60.7 minutes on 8 cores (design note on bench CPU time). powerup bounds its step to 50 ps through the write, the entry and the exit, where it stopped with NaN before (design note on the time step at RGND).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. It runs every bench of `signoff/enkfivetsram.toml` at the specification's corners and holds each figure to the locked limits. signoff/activepower.toml runs the macro at tt with the drawn column and row source driver in every position and the controller's kit cells from their extracted layouts, and holds its active power to the same 150 uW (design note on active power with the drawn views). The standby entry with mismatch (40 samples at tt, sweeps/entry_mc.toml) is a sweep beyond CI's CPU budget and runs by `make entry-mc`, its result recorded below (design note on bench CPU time). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Set-up

The kit is found under `$PDK_ROOT` (default /opt/pdk), and ngspice, xschem, yosys and signoff must be installed. On a fresh machine, this builds every view (leaf netlists from xschem, the controller from yosys) and runs the macro at tt:

    make macro

and this passes the tests of the measurement code:

    make test

Both make a Python environment in build/venv first. `make r4` runs the cell leakage sweep at ff_hot, `make crossings` the crossing corners and `make gmin` the standby level at low gmin, and `make entry-mc` the standby entry with mismatch, 40 samples at tt (by hand, never in CI), and `bash .ci/run` is the whole CI.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem | leaf cells: bitcell5t, colio, sense, rowsrc, srcref, prectl, predec, wphgate, wldrv, delaylines, rgnddecap |
| layout | Magic script of the column slice |
| spice | assemblies: column, colslice, enkfivetsram |
| rtl | sram_ctrl and its synthesis script |
| benches | ngspice testbenches and their stimulus (benches/stim is written by `make stimulus`, clampref.spice and leakage.sp by `make decks`) |
| enkfive | Python measurement, sizing, stimulus and netlist code |
| signoff | configurations, locked limits and the pending list |
| tests | pytest tests, their input cases, and the planted faults |
| doc | design review table and design notes |
