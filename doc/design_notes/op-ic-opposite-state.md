# Operating point with .ic settles in the opposite state

In the first version of the leakage-sweep deck, one bitcell5t at ff_hot with both sources at 0.30 V was given `.ic v(a)=1.32 v(b)=0.3` and solved with a plain `op`. The cell came out holding 0, and the mirrored `.ic` gave a cell holding 1. The same cell at tt, and at ff_hot with the low node set to 0 V instead of the source level, kept the state that `.ic` asked for, so the failure depends on the values and would pass unnoticed in most runs. We now set latch states for an operating point with `.nodeset`, which the solver uses as a starting guess and then releases, and every deck that reads a held state prints node A and node B so that the script can reject a cell that does not hold it. A 50 ns transient from `.ic` gave the same leakage currents as the `.nodeset` operating point.
