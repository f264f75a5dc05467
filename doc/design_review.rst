Design review findings
======================

The plan of the macro was reviewed before design work began, and the plan was fixed where the
review showed a failing case. A second reading of the plan added three cases (C1 to C3) that
were tried on the schematic. This table keeps each finding, how it was handled, and the run
that covers it. Bench names are those of ``signoff/enkfivetsram.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Write phase one with VL1 at VDD and a low bitline makes every 0-bit a path from VL1
       to the bitline, so VL1 sags and a lone 1 is not written.
     - serious
     - Every bitline stays high in phase one (colio keeps the precharge on while WE is low),
       and data is driven in phase two (WDRV from delaylines).
     - rw writes 0x0001 over 0x0000 and 0xFFFE over 0xFFFF and prints ``vl1_w1_min_v``, the
       lowest VL1 from WL at 90% to the end of phase one. It shows VL1 still rising at cold
       (design note on VL1 in write phase one), with no write error at any corner.
   * - R2
     - Reading 0x0000 lifts VL1 through the hold device before phase one starts.
     - serious
     - rowsrc takes SEL_N from the wordline NAND, and wldrv raises WL through an inverter
       chain after the row's sources have moved. Make-before-break hand-over.
     - access prints ``vl1_p1_peak_mv`` and ``vl1_p2_peak_mv`` (own rows
       ``read_vl1_phase_one`` and ``read_vl1_phase_two``). read_snm holds the whole row with
       its driver and 15 neighbours storing 0.
   * - R3
     - Wide driver switches set the standby level and break the leakage budget.
     - serious
     - The RGND switches of all rows share one switch (srcref MRX), and RGX is tied to
       ground in standby, so each row switch sees -0.2 V of gate drive. The write pull-ups
       share one long-channel header (MHX). Hold gates go to RGND.
     - leakage at ff_hot prints each supply current, VL1 and VL2.
   * - R4
     - The cell PMOS alone may exceed the standby row.
     - serious
     - Cell lengths chosen from the sweep (PMOS 0.5 um, NMOS 0.13 um).
     - ``make r4``, recorded in the design note on cell leakage against channel length.
   * - R5
     - A clamp defined by a long hold cannot fail.
     - serious
     - The clamp of a corner is the DC operating point of one standby row, swept in the
       standby bench itself. The kick follows a replica standby row (srcref follower), not
       the diode.
     - standby prints ``clamp_mv``, ``entry_dev_mv`` and ``entry_dev_pct``. The planted
       fault that shortens the kick is not built yet (pending).
   * - R6
     - A static write-1 margin cannot fail.
     - serious
     - Transient margin at the end of t_w1 with the row driver and delay lines, 40 samples.
     - write_margin.
   * - R7
     - An access in the standby entry cycle leaves a row at RGND.
     - serious
     - The controller does no access in a cycle that samples SLEEP high.
       KICK is gated by NOT WLEN in delaylines.
     - standby requests a write in the entry cycle (own rows ``entry_masked_write`` and
       ``kick_with_wlen``). The controller's self-checking bench is not built yet (pending).
   * - R8
     - The pattern bench outruns CI.
     - serious
     - Timed five-cycle run first, KLU, a maximum step in every deck, clock stopped in the
       standby holds, function and retention in separate benches.
     - Design note on bench CPU time.
   * - R9
     - The sequencing was taken away from the controller.
     - serious
     - sram_ctrl issues PRE_N, WLREQ, RD, WR, WE, SAE and SLP on clock edges. delaylines
       keeps only t_dec, t_p1, t_w1, the WDRV delay and the kick.
     - rw, with the controller as kit transistors. Its own bench is not built yet (pending).
   * - m1
     - MIM over the array alone cannot hold the RGND droop.
     - minor
     - rgnddecap holds 3.7 pF over the macro footprint. What binds is VL1 at or below 0 V in
       phase one.
     - access prints ``rgnd_peak_mv``.
   * - m2
     - The controller's power share was too small.
     - minor
     - Budget of 60 uW for the controller and clock. The data register is clock-gated.
     - rw prints ``power_uw``.
   * - m3
     - KICK was called a delayed copy of SLP.
     - minor
     - KICK is SLP AND NOT delayed SLP AND NOT WLEN.
     - standby prints ``kick_ns``.
   * - m4
     - The slice's leakage bench left 15 rows undriven.
     - minor
     - Rows 1 to 15 have their own drivers on separate supplies.
     - leakage. The comparison with the whole array divided by 256 has not been run.
   * - m5
     - Signed supply currents cancel a leak from VDD to RGND.
     - minor
     - The figure is I(VDD) + abs(I(RGND)), each supply printed.
     - leakage.
   * - C1
     - The write-1 margin taken with the opposite node held gives no time for the cell to
       flip, so a weak sample that just passes can fall back to 0 when VL1 and VL2 return.
     - serious
     - The same 40 samples also write with the opposite node free, through phase two and
       WL fall, and count the cells that do not end at 1.
     - write_margin prints ``flip_failures`` (own row ``write1_flip``).
   * - C2
     - A replica standby row settles as slowly as the row it corrects, so an entry soon after
       power-up or after frequent entries is driven to a wrong level.
     - serious
     - Not fixed in this cut. The replica is a real standby row (17th row driver with 16
       cells), so it settles only through its own leakage.
     - powerup enters standby 50 ns after the reset is released (own row
       ``standby_entry_after_ramp``), and standby enters twice in quick succession.
   * - C3
     - A leakage bench that loads each row clamp with one cell instead of sixteen sets the
       clamp up to 120 mV wrong.
     - serious
     - Each row's VL1 and VL2 carry 15 more cells on their own supply in the leakage bench,
       and the standby clamp reference is a row of 16 cells.
     - leakage, standby.
