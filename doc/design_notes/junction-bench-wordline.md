# Junction bench counted channel currents

The first junction bench raised the wordline with the phases and gave 6.9 uA of bulk current at tt in read phase one, far more than a junction at 0.2 V forward bias carries. With WL high the access devices conduct from the bitlines and their bulk current (impact ionisation and gate-induced drain leakage) lands on the same bulk supply as the source junctions.

Fix: the bench keeps every wordline low and drives SEL_N itself, so the phases follow RD and WR alone. The read phase then gives 69 pA and the write phase 0.117 uA at tt (junction bench, schematic). In write phase one the cell bulk current still includes gate-induced drain leakage of N11, whose drain is at VDD and gate at RGND, so the reported figure is the row's whole bulk current with its sources at RGND, not the junctions alone.
