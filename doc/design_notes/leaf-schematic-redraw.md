# Redrawn leaf schematics

The 5T cell, the column I/O and the sense stage are now drawn as schematics rather than as a grid of labelled devices. VDD runs along the top and VSS along the bottom, and every series stack is a vertical column hanging between them. The cell sources VL1 and VL2 leave at the bottom of the two cell inverters. Inputs enter on the left and outputs leave on the right. The cell's cross-coupled pair is drawn as two facing inverters, so its two feedback wires cross once in the middle. In the sense stage the keeper inverter stands mirrored to the right of the keeper stack, so Z visibly runs back to the left while Q runs straight through to the output. Local nets are wires. Labels join only ports, and in the sense stage SAE_N, which reaches gates across the whole sheet. Each device keeps its size reason beside it, and devices that share a reason share one text.

The drawing must not change the circuit, so we compared the netlists. For each leaf we netlisted the previous drawing and the new one with the project's xschemrc and the command that `make netlists` uses. We then compared the `.subckt` line, the `*.PININFO` line and the device lines sorted by name. This was a one-off shell comparison and is not kept. For the seven later leaves we kept a copy of the netlists built from the previous drawings and compared each new netlist with `cmp`, byte for byte, which also covers the port order and the device order. When MPR2, MNC1, MNC2, MN7, MGA, MGB and CVDG changed size, the row source driver and the source reference were redrawn at the new sizes and compared again with netlists built from the grid drawings at those sizes.

| Leaf | Devices | Result |
|------|---------|--------|
| bitcell5t | 5 | equal |
| colio | 13 | equal |
| sense | 25 | equal |
| prectl | 20 | equal, byte for byte |
| wldrv | 15 | equal, byte for byte |
| predec | 32 | equal, byte for byte |
| rowsrc | 48 | equal, byte for byte |
| srcref | 111 | equal, byte for byte |
| rgnddecap | 4 | equal, byte for byte |
| delaylines | 214 | equal, byte for byte |

No net was renamed. Each device is still in its old place in the file, so all ten netlists in `build/xschem` are identical byte for byte to the ones from the previous drawings. No wire-load capacitor came back into the leaves, because those loads live in the column assembly.

The first netlist of the new cell failed the comparison. Nodes A and B came out as `net1` and `net2`, because a wire's `lab` attribute does not name a net in xschem. The fix is a `lab_wire` label on every internal net, since benches probe inner nodes by name. The other two leaves label PM, PD, D_N, X, S, Z, SAE_N and the stack nodes N1 to N10, P1 to P3 in the same way.

Two more rules of xschem matter when the remaining leaves are redrawn. A wire end that lands on another wire joins it, but two wires that only cross stay apart. A device pin that lies under a wire joins that wire, even if the wire only passes over it.

## The later leaves

The precharge gate, the wordline driver, the predecoder, the row source driver, the source reference, the RGND decoupling and the delay lines follow the same rules. NANDs are drawn with their pull-ups side by side and their pull-downs stacked below the output. The input of the lower pull-down rises left of the pull-ups to its PMOS, so the upper input crosses it once, as in the usual drawing.

Where a net feeds gates far apart, it runs on a horizontal track in a band between the lowest pull-down and the bottom rail, and each gate takes it from the track with a junction. The predecoder's address lines, the row source driver's select, phase and switch-gate nets and the source reference's kick, reset, VS and VR nets run this way. A track is reused only for nets at least 300 units apart, and each track carries its net name.

Bulks that do not sit on their own source rail end in a short stub with a label of the supply, VDD or VSS. The row source driver's logic and gate drivers hang from VDG, its gate drivers and the RGX switch of the source reference sit on an RGND rail, and the bottom rail changes name from section to section with a label at each start.

The 32 splitter parts MSS0 to MSS31 and the 32 clamp units MCS0 to MCS31 are each one symbol whose name lists all 32 devices, separated by commas. xschem writes one device line for each name with the same nets, so the netlist still holds 32 devices of each. The symbol's own texts are hidden and a text beside it names the devices and their size. The bias chain MLP0 to MLP11 is drawn lying down under VDD, with every gate on one VS wire.

The delay lines are five rows, each with its own VDD and VSS, in the order of the access sequence. The t_dec chain with the WLEN and SEN outputs, the phase chain to PH11 with RPH, the write-only part to PH19 with WPH, PH20 to PH24 with WDRV, and the standby kick chain with KICK. WLEN, PH11 and PH19 run from one row to the next as wires through the gap between the rows. Two internal nets use labels because a wire would cross a whole row. WLEN_N reaches the KICK NAND three rows below, and WR_N reaches MNPH12C, whose only other wire would cross the PH12 output.

The first netlists of two later leaves failed the comparison. In the row source driver the bulk labels of the kick pull-downs ended on the vertical that drops each gate driver's output to its track, which joined gr1, gr2, gh1 and gh2 to VSS. In the delay lines the SLEEP5 input of the KICK NAND entered at the height of the NAND's own output wire and joined KICK_N. Both were moved apart and the netlists then matched.
