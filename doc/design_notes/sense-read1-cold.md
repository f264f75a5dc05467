# Read 1 lost at ss_cold

In the first column run at ss_cold (deck `column_ss_cold.sp`, schematic) a read 1 after a read 0 left Q at 0.31 V at the end of the cycle. After the read 0 the source node S of the skewed inverter had charged up, and at -40 C the diode discharges it so slowly that X still sat at 0.46 V when the next read began. That half-on X held the latch input NMOS on against the 0.15/0.8 PMOS that should raise Q.

We ground S through a minimum NMOS gated by SAE_N, so that X starts every read at 0 V, and the SAE_N-gated PMOS of the latch input is now 0.15/0.5. Q rises 1.5 ns after SAE at ss_cold and 1.7 ns at fs_hot, which is 0.66 ns and 0.85 ns after the wordline (decks `column_CORNER.sp`, schematic). The diode still sets the trip while SAE is high, which is when the trip matters.
