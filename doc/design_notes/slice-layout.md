# Layout of the column slice, first cut

The column of the slice is drawn by `layout/colslice.tcl`, which `make layout` runs in Magic in batch. Every transistor comes from the kit's Magic generators (`sg13g2::sg13_lv_nmos` and `sg13_lv_pmos`) with the sizes of the schematics, and contacts and vias come from the kit's own procedures. The script writes `bitcell`, `celltap`, `colio`, `sense` and the top cell `column` to `build/layout`, with `column.gds`. The row 0 source driver is not drawn yet, so the top cell is the `column` subcircuit of `spice/column.spice` and carries its 55 ports.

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

## Checks

The checks ran on scratch configurations of kind analog under `build/check`, which list one cell with `layout = "build/layout/{cell}.mag"` and `mag_path = ["build/layout"]`. `make layout` also writes `build/layout/column_schematic.spice`, which is `spice/column.spice` without its wire-load capacitors, followed by the netlists of bitcell5t, colio and sense. The `bitcell5t` cell that the script writes is one bitcell beside a tap strip, labelled with the ports of the leaf.

| Cell | Command | DRC (kit's KLayout deck) | LVS |
|---|---|---|---|
| bitcell5t | `signoff run build/check/bitcell.toml --only drc,lvs` | 0 errors | match |
| column | `signoff run build/check/column.toml --only drc,lvs` | 0 errors | match, 118 devices and 55 ports |
| three bitcells along the bitline in two columns, between tap strips | `signoff run build/check/tile.toml --only drc` | 0 errors | not run |

Magic's own `drc(full)` also finds no error in `column`. Antenna and density rules were not run.

## Extracted wire loads

`signoff extract build/check/column.toml column` gives the extracted column with capacitance. The table sums each net's capacitors in `build/extracted/column.spice` and compares them with the wire loads of `spice/column.spice`, which assumed a 2.0 um by 2.6 um cell.

| Net | Extracted layout | Estimate in the schematic |
|---|---|---|
| BL | 17.3 fF | 8.32 fF |
| WL0 | 1.66 fF | 0.40 fF |
| VL1_0 | 1.38 fF | 0.40 fF |
| VL2_0 | 2.12 fF | 0.40 fF |

The bitline carries twice its estimate. Of its 17.3 fF, 6.4 fF couple to nets of the periphery, most of it where the bitline's metal4 line runs down the whole sense stage between the lines of Q and Z (2.4 fF to Q, 2.2 fF to Z). The next cut should move the input stage's N1 up next to its P1, so that the bitline ends in the upper rows of the sense stage. Access time on the extracted slice has not been simulated yet.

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

## Not drawn yet

The row 0 source driver is not drawn. It goes at the left of row 0, where VL1_0 and VL2_0 end on metal3 at x = 0, and it brings RGND, which must stay off the substrate. Then the top cell becomes colslice with the ports of `spice/colslice.spice`, and signoff/colslice.toml can list it. D and Q have no track across the width yet, and the macro's wordline drivers, decoder and decoupling are not drawn.

`doc/colslice_layout.png` shows the column turned on its side, sense stage at the left. It is made by `$PYTHON_EXE doc/plots/layout.py build/layout/column.gds doc/colslice_layout.png --turn --width 1800 --height 190`.
