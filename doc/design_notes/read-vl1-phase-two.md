# VL1 in read phase two

The access bench at tt gave a VL1 peak of 45 mV in phase two of a read of 0x0000, against the plan's 30 mV, and read_snm saw 53 mV with 15 neighbours storing 0 and the bitlines at VDD. The peak comes at the end of the cycle, where precharge starts while WL is still high and all 16 read-0 cells conduct from the bitline into VL1 through the hold device.

Fix: the VL1 hold device went from 6 um to 12 um, with its gate driver doubled. That brings tt to 23 mV, but the access bench still gives 35 mV at ff_hot, which stays open.
