# Floating stack node in the WPH group gates

The first wphgate was four NAND2 gates with WPH on the upper NMOS and PB on the lower. At rest WPH is low and three of the four PB lines are low, so three stack nodes sat between two off NMOS, held only by leakage. At ss_cold the operating point of retention's first part then failed: gmin stepping, true gmin stepping and source stepping all gave up (signoff sim, ss_cold, schematic with the extracted slice). This is the failure of the design note on the delay chain's cold operating point.

WPH now drives the lower NMOS, and a 0.15/0.13 um PMOS on WPH holds each stack node at VDD while WPH is low, so no node floats at rest. A scratch copy of the failed run folder with this change alone found the operating point through dynamic gmin stepping, as the second part already did. The same copy with the first wphgate and the controller of commit d0912f4 found it too, so the operating point was close to failing before.
