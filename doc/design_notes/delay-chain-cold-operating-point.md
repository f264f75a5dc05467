# Delay chains lost their operating point at the cold corners

The first delay lines used inverters with three or four minimum NMOS in series and two PMOS in series, all switched by the stage input. At ss_cold and sf_cold the operating point of the delaylines bench (delaylines_tb, schematic) failed. Gmin and source stepping gave up and the transient never started. In a stack that is off, the node between two off devices is held only by femtoampere leakage at -40 C, and with a few dozen such nodes Newton no longer converged. Which input driver tipped it over changed from run to run, so the block was simply too fragile.

We now build the slow fall of a stage from one switch NMOS at the output and five always-on minimum NMOS below it (gates at VDD). The inner nodes are then tied to VSS through conducting devices, and the string still behaves like the short-channel NMOS of the cell. The slow rise uses one PMOS of L=0.3, which has no inner node. The NOR2 that gates the write part of the chain had the same floating node between its two PMOS in read cycles, so a small NMOS driven by WR_N now ties that node to VSS. With these changes delaylines_tb and delaylines_leak converge at all five corners with the plain corner headers.
