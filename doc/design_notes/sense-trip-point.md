# Trip point of the skewed inverter

Ratioed sizes alone did not give the sense inverter a high trip point. With PMOS widths up to 0.6 um and NMOS stacks of up to four minimum devices, or a single 0.15/3 NMOS, the trip stayed between 0.50 and 0.60 VDD at tt (deck `skew_tt.sp`, schematic devices), and any further step cost input capacitance on the bitline.

We put a diode-connected minimum NMOS under the pull-down, so that the pull-down conducts only once BL is about two thresholds above ground. With the final 0.2/0.4 PMOS the trip is 0.68 VDD at tt and lies between 0.62 VDD (fs_hot) and 0.74 VDD (sf_cold) (decks `sense_dc_CORNER.sp`, schematic). The sense loads the bitline with 1.1 fF.

Note that the diode sets the DC trip only. On a read 0 at tt the bitline falls by 1.2 V in about 200 ps, the diode node cannot follow, and X rises only once BL is near 0.4 V.
