# Layout of the column slice

The column slice is drawn by `layout/colslice.tcl`, which `make layout` runs in Magic in batch. Every transistor comes from the kit's Magic generators (`sg13g2::sg13_lv_nmos` and `sg13_lv_pmos`) with the sizes of the schematics, and contacts and vias come from the kit's own procedures. The script writes `bitcell`, `celltap`, `colio`, `sense`, `column`, `rowsrc` and the top cell `colslice` to `build/layout`, with `column.gds` and `colslice.gds`. The top cell `colslice` is the column with the row 0 source driver at its left, and carries the 65 ports of the `colslice` subcircuit in `spice/colslice.spice`. The column alone is still written as `column`, with the 55 ports of `spice/column.spice`.

## Bitcell

The bitcell is drawn lying down, with its channels along x as the generators draw them, and the column places it turned by 90 degrees. Across the bitline it holds four diffusion strips: N11 with the access device N13, P11, P12 and N12. N11 and N12 are the same generated device, with the source on the same side, in every cell. The cells of the column are translated copies, never mirrored, so that this holds along the whole bitline.

Gate B runs from N11 to P11 in poly and gate A from N12 to P12. The crossing of the two drain nodes is made once in poly and once in metal1 between the two PMOS strips, so the latch itself needs no metal2. The bitline, VDD and VSS run along the column in metal2. WL, VL1 and VL2 cross the cell in metal3, so the row drivers reach them at the left end of each row.

| Figure | Value |
|---|---|
| Cell pitch along the bitline | 1.59 um |
| Cell width | 4.00 um |
| Cell area | 6.36 um² |
| Kit's six-transistor cell, two-cell tile in its GDS | 3.11 um by 3.06 um, 4.76 um² a cell |

Our cell is 1.34 times the kit's six-transistor cell. The extra area goes to the two separate cell sources, which each need a contact and a metal3 line of their own and cannot be shared with a mirrored neighbour, to the 0.5 um long PMOS, and to the wells, since both NMOS strips sit outside the N-well. The width of 4.00 um is set by the wordline contact, which must stay 0.18 um from the gate of N12 in the next column up.

## Column

| Block | Height | Contents |
|---|---|---|
| Tap strip | 1.20 um | N-tap on VDD, substrate tap on VSS |
| 16 bitcells | 25.44 um | one bitline |
| Tap strip | 1.20 um | |
| colio | 8.90 um | precharge, data inverter and gate, bitline pull-down |
| sense | 14.11 um | input stage, enable inverter, output stage and latch |

The column is 4.00 um wide and 50.85 um tall, 203 um² inside its frame. The wells overhang the frame by up to 0.16 um on each side, and signoff reports a bounding area of 220.1 um² (`column.area_um2`).

The periphery cells are rows of device chains that share their diffusion contacts. Gate pins rise on metal2 to the channel above their row, and diffusion pins drop to the channel below. The channels hold metal3 tracks, and metal4 carries the array's rails (brought down from metal2 at the top of colio) and the nets that join several channels. PRE_N, WE and SAE have tracks across the full width, so that the columns of the macro can share them by abutment.

| Layer | Use |
|---|---|
| Poly, metal1 | devices and the links inside a cell |
| Metal2 | bitline and rails in the array, pin stubs in the periphery |
| Metal3 | WL, VL1, VL2 across each row, channel tracks in the periphery |
| Metal4 | rails and nets running through the periphery |

PMOS bodies reach VDD through N-taps in the tap strips, and colio's N-well joins the array's well. The sense stage has its own N-tap. Only VSS taps the substrate: the tap strips, colio and the sense stage each have a substrate tap on VSS, and VL1 and VL2 reach no tap.

## Row source driver

The row 0 source driver `rowsrc` holds its 48 devices in five rows of device chains, bottom to top.

| Row | Devices | Gates face |
|---|---|---|
| NMOS logic | the 17 NMOS of the select, phase and standby gates, as one chain from r1n to w1n | up |
| PMOS logic | the 12 PMOS of those gates, on VDG | down |
| PMOS drivers | MP7 to MP10, then MW1 as four fingers of 1.5 um | up |
| NMOS drivers | MN7 to MN10 and MK7 to MK10 with their sources on RGND, then MH2 and MR2 as two fingers of 1.5 um each, MT2 and MT1 | down |
| VL1 switches | MH1 as eight fingers of 1.5 um and MR1 as eight of 1.25 um | down |

Each chain follows an Euler path of its devices, so that neighbours share a diffusion contact and inner nodes of a series stack take no metal beyond their contact. A device sits 0.22 um from its contacts where it is narrower than a neighbour, since the wider diffusion comes 0.15 um past the shared contact and poly must keep 0.07 um from it. The generator takes that distance as `gate_to_diffcont`, which moves both contacts of the device. Where only one contact moved, Magic wrote no contact cut into the merged area and LVS found two VDG contacts open. Runs of gates on one net share a metal1 bar and one pin.

As in the periphery, gate pins rise on metal2 to the channel that the gates face and diffusion pins drop to the channel on the other side. Unlike the column's cells, the channels are routed by the script (`layout/channels.tcl`). Each net takes one metal3 track in each channel where it has pins, by the left-edge rule, and a net in several channels gets a metal4 line where its tracks grow least. A pin from below within 0.41 um in x of a pin from above on another net puts the lower net at least two tracks under the other, so that their metal2 stubs keep 0.21 um apart. The row positions and the x of each chain were chosen so that these constraints form no loop. The PMOS logic row starts 1.0 um right of the NMOS row for that reason, and the hold drivers take gh2 before gh1 so that their gates line up with the NMOS drivers'.

All NMOS, those with their source on RGND included, have their body on the substrate, which only VSS taps. Three substrate taps on VSS sit at the right end of the NMOS rows, and one N-tap on VDD in the PMOS logic row biases the one N-well of both PMOS rows. RGND reaches no tap.

| Figure | Value |
|---|---|
| Driver body | 10.9 um by 22.7 um, about 247 um² |
| Metal3 tracks in use, bottom channel to top | 3, 6, 7, 7, 5 and 3 |
| Metal4 lines | 17 |
| Gap to the column's frame | 0.84 um |

The driver sits at x = -11.5 um and y = 2.78 um in the slice, so that its top rows lie beside colio and row 0. VL1 and VL2 leave it on two metal3 tracks at the height of VL1_0 and VL2_0 and run into the column's lines, which overlap them by 0.1 um. Its VDD and VSS reach the column's metal4 rails on two metal5 straps across the sense stage. The driver is not pitched to the 1.59 um row. It is 2.7 times the column's width and over fourteen rows tall, so sixteen of them need another floorplan in the macro.

## Checks

`signoff run signoff/colslice.toml` runs the slice's sign-off, with the kit's KLayout deck for DRC and signoff's own LVS (Magic and netgen). Its LVS schematic is `build/layout/colslice_schematic.spice`, which `make layout` writes from `spice/colslice.spice` and the netlists of bitcell5t, colio, sense and rowsrc. The rows marked scratch ran on configurations of kind analog under `build/check`, which list one cell with `layout = "build/layout/{cell}.mag"` and `mag_path = ["build/layout"]`. The `bitcell5t` cell that the script writes is one bitcell beside a tap strip, labelled with the ports of the leaf.

| Cell | Command | DRC (kit's KLayout deck) | LVS |
|---|---|---|---|
| colslice | `signoff run signoff/colslice.toml` | 0 errors | match, 166 devices and 65 ports |
| rowsrc | `signoff run build/check/rowsrc.toml --only drc,lvs` (scratch) | 0 errors | match |
| column | `signoff run build/check/column.toml --only drc,lvs` (scratch) | 0 errors | match, 118 devices and 55 ports |
| bitcell5t | `signoff run build/check/bitcell.toml --only drc,lvs` (scratch, first cut) | 0 errors | match |
| three bitcells along the bitline in two columns, between tap strips | `signoff run build/check/tile.toml --only drc` (scratch, first cut) | 0 errors | not run |

The colslice run ends in SIGNOFF PASS, with its lock, DRC, LVS, extraction, the slice_read bench at five corners and one fault. The run with `-j 2` took 58 CPU-seconds of user time and 3 of system time. The fault `rowsrc_missing_via` (`tests/faults/rowsrc_missing_via.patch`) leaves out the via2 that joins the gates of MP8 and MN8 to ir2, and LVS catches it. Antenna and density rules were not run. The bitcell5t and tile rows are from the first cut of the column and were not run again.

`signoff/enkfivetsram.toml` now simulates the macro's slice from this layout. The macro's access bench did not run on it at tt. Its start states name the slice's cell nodes as in the schematic, `v(xdut.xslice.xcell0.b)`, where the flat extracted slice one level down is reached as `v(xdut.xslice.xcell0_b)`, and ngspice stops on the `.ic` line. The same holds for the other macro decks that set or probe nodes inside the slice.

## Read access of the drawn slice

`benches/slice_read.sp` reads row 0 of the extracted slice alone. Every control comes through the inverter pin drivers of `benches/pins.spice`, Q drives one pin load, RGND comes through 50 ohm, and the wordlines and sources of rows 1 to 15 are held at 0 V by on NMOS. VDG and VDX are on VDD, RGX on RGND and VS on ground. Row 0 starts at 0 or 1 from `.ic`, and the other rows hold its complement. Before the read, the latch takes the complement of the cell, through the write driver pulling BL low under SAE for a read 1. The read then follows the macro's order, precharge off, RPH, SEL_N0 and WL0, with phase one ending 1 ns after SEL_N0 falls. SAE rises with WL0 rather than at the clock edge, so that a read 1 is timed from the wordline too. This makes the read 1 the slower of the two, since it is the latch's SAE to Q delay. In the macro SAE opens before the wordline, so this read 1 is longer than the macro's.

`python3 -m enkfive.post slice_read` takes the time from WL0's 50% rise to Q's last crossing of 50% while SAE is high. The figures below are from `signoff run signoff/colslice.toml`, on the extracted layout.

| Corner | Read 0 | Read 1 | slice_read.access_ns (limit 4 ns) |
|---|---|---|---|
| tt | 0.79 ns | 1.38 ns | 1.38 ns |
| ss_cold | 1.18 ns | 1.92 ns | 1.92 ns |
| ff_hot | 0.62 ns | 1.17 ns | 1.17 ns |
| sf_cold | 0.97 ns | 1.50 ns | 1.50 ns |
| fs_hot | 1.01 ns | 2.01 ns | 2.01 ns |

## Extracted wire loads

The table sums each net's capacitors in the extracted slice (`build/signoff/colslice/netlists/colslice.spice`, from the colslice run) and compares them with the wire loads of `spice/column.spice`. The column's figures are those of the first cut, whose loads `spice/column.spice` now carries. Device junctions are not in these sums.

| Net | Extracted layout | Estimate in the schematic |
|---|---|---|
| BL | 17.3 fF | 17.3 fF |
| WL0 | 1.66 fF | 1.66 fF |
| VL1_0 | 18.2 fF | 1.38 fF |
| VL2_0 | 7.84 fF | 2.12 fF |
| VL1_1 | 1.64 fF | 1.38 fF |
| w1n, sel | 10.0 fF, 9.69 fF | none |
| gh1, gr1, gh2, gr2 | 4.84, 4.73, 5.31, 5.21 fF | none |
| Q | 5.28 fF | none |

Most of VL1_0 and VL2_0 is the driver's own wiring, the metal4 lines from its switches to the exit tracks and the metal3 tracks over its switch rows. The schematic of the slice carries no wire load, so the macro sees these only once the slice is simulated from its layout. In the first cut's extraction of the column, 6.4 fF of the bitline's 17.3 fF coupled to nets of the periphery, most of it where the bitline's metal4 line runs down the whole sense stage between the lines of Q and Z (2.4 fF to Q, 2.2 fF to Z). The next cut should move the input stage's N1 up next to its P1, so that the bitline ends in the upper rows of the sense stage.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| Every device drawn at the origin | The generators reset the box to 0,0 before drawing | Each device is made as its own cell, placed by its origin and flattened into the cell being drawn |
| Old shapes reappeared in a new run | Magic loads a .mag left in the folder | Each cell is cleared when it is started |
| No vias in the GDS, LVS found 16 nets for 8 | The kit's via procedures read the box in internal units, the start-up file sets microns, and they refused every via as too small | The script switches to internal units around those calls |
| Gat.a, a 0.03 um poly notch | The N gate stood 0.03 um past the edge of the long PMOS gate it joins | The gate edges of N11 and P11, and of N12 and P12, are aligned |
| M1.d and M2.d, minimum area | Bare contact and via pads | Larger metal1 pads and 0.5 um metal2 pads on the via stacks |
| M1.b between the bitline via and the wordline contact | Too close on the diagonal | The bitline via moved 0.05 um into the cell |
| M2.b notch between the two supply vias of the bitcell | A horizontal via pad stood past the rail | The via over P11 turned vertical |
| M3.b between the metal3 lines | The kit's via2 widens metal3 across the line | Our own via2 puts both metal3 endcaps along the line |
| pSD.k, pSD area under 0.25 um² | A minimum substrate tap | The tap is 0.8 um long |
| NW.f, substrate tap 0.06 um from the N-well | The tap ran towards the well | The tap lies along the well |
| Gat.b between two columns of bitcells | The wordline contact came 0.11 um from N12's gate in the next column | The cell widened from 3.93 um to 4.00 um |
| 39 M1.b notches in the periphery | A poly contact pad, a narrower stub and a wider via pad left 0.045 um slots | The stub is as wide as the via pad |
| Two VDG contacts of rowsrc open in LVS | A device beside a wider one stood 0.22 um from the shared contact, but the generator drew its own contact 0.19 um from the gate, and Magic cut no contact into the two offset areas | The generator's `gate_to_diffcont` moves both contacts of such a device to 0.22 um |
| M4.d at the VDD pad of rowsrc | A metal4 line with one via only had its pads | Lines shorter than 0.43 um grow to 0.72 um |
| Act.b between two chains of one row | A chain start given in absolute x met the chain before once widths moved it | Chains and taps after the first start a stated gap from the chain before |
| Routing loop in the channel over the NMOS logic | The gates of sel, RPH and SEL_N sat within a stub pitch of each other from both sides | The PMOS logic row starts 1.0 um further right |

## Not drawn yet

D and Q have no track across the width yet. The macro's wordline drivers, decoder, shared source switches and decoupling are not drawn, and neither are the drivers of rows 1 to 15, for which the row driver needs a floorplan at the row pitch.

`doc/colslice_layout.png` shows the slice turned on its side, sense stage at the left and the row driver above colio and row 0. It is made by `$PYTHON_EXE doc/plots/layout.py build/layout/colslice.gds doc/colslice_layout.png --turn --width 1200 --height 400`.
