# Kick follower: net name clash and kickback into the replica

The first standby runs drove every row to 0.74 V at tt against a replica level of 0.25 V.

Two causes. The row's internal kick node was named `kick` next to the port `KICK`, and SPICE names are case-insensitive, so the kick switch tied the follower rail to the KICK pulse. The node is now `kmid`. Then the follower's gate capacitance coupled the 0.8 V rise of the kick rail into the high-impedance replica node, which jumped by 0.45 V.

Fix: the follower is a 16 um PMOS of minimum length, the replica node carries a 4 x 4 um MOS capacitor, and a 1.4 x 1.4 um MIM capacitor from the replica node to the inverted kick enable takes out the first-order kickback. The rows' kick sink is a third of the srcref bias, which puts the row current density close to the follower's. At tt the rows now land 16 mV under the replica.
