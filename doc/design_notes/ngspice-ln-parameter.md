# A parameter named ln crashes ngspice

The first leakage-sweep deck named its channel lengths `lp`, `ln` and `la` and passed `l={ln*1u}` to the kit's NMOS. ngspice 45 ended with a segmentation fault while it expanded the netlist, and printed nothing. The cause is the name `ln`, which is also the natural logarithm of the expression parser, and the crash goes away when only that parameter is renamed. The deck now uses whole-word parameter names (`length_pullup`, `length_pulldown`, `length_access`). We also check the ngspice exit code in the sweep script, because a crashed run leaves no output to parse.
