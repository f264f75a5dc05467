# Redrawn leaf schematics

The 5T cell, the column I/O and the sense stage are now drawn as schematics rather than as a grid of labelled devices. VDD runs along the top and VSS along the bottom, and every series stack is a vertical column hanging between them. The cell sources VL1 and VL2 leave at the bottom of the two cell inverters. Inputs enter on the left and outputs leave on the right. The cell's cross-coupled pair is drawn as two facing inverters, so its two feedback wires cross once in the middle. In the sense stage the keeper inverter stands mirrored to the right of the keeper stack, so Z visibly runs back to the left while Q runs straight through to the output. Local nets are wires. Labels join only ports, and in the sense stage SAE_N, which reaches gates across the whole sheet. Each device keeps its size reason beside it, and devices that share a reason share one text.

The drawing must not change the circuit, so we compared the netlists. For each leaf we netlisted the previous drawing and the new one with the project's xschemrc and the command that `make netlists` uses. We then compared the `.subckt` line, the `*.PININFO` line and the device lines sorted by name. This was a one-off shell comparison and is not kept.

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

No net was renamed. Each device is still in its old place in the file, so the three netlists in `build/xschem` are also identical byte for byte to the ones from the previous drawing. No wire-load capacitor came back into the leaves, because those loads live in the column assembly.

The first netlist of the new cell failed the comparison. Nodes A and B came out as `net1` and `net2`, because a wire's `lab` attribute does not name a net in xschem. The fix is a `lab_wire` label on every internal net, since benches probe inner nodes by name. The other two leaves label PM, PD, D_N, X, S, Z, SAE_N and the stack nodes N1 to N10, P1 to P3 in the same way.

Two more rules of xschem matter when the remaining leaves are redrawn. A wire end that lands on another wire joins it, but two wires that only cross stay apart. A device pin that lies under a wire joins that wire, even if the wire only passes over it.
