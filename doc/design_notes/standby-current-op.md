# Standby current from a transient

We first took the standby current of the sense as the mean supply current between 90 ns and 100 ns of a transient, and got 1.22 nA at ff_hot (deck `sense_leak_ff_hot.sp`, schematic). The middle nodes of the off stacks carry only picoamperes and take microseconds to settle, so that figure was still falling. An operating point of the same circuit gave 0.92 nA (deck `sense_op.sp`).

We now take every standby current from an operating point, with a nodeset on Q and its keeper node to choose the latch state, and we check the printed Q of each state before using the current (deck `leak_ff_hot.sp`).
