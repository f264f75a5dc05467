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
       fault ``kick_chain_short`` shortens the kick and fails ``entry_typical``.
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
     - In each of the 40 samples, 16 cells of the row write with the opposite node free,
       through phase two and WL fall, beside a 17th cell whose opposite node is held, and
       the cells that do not end at 1 are counted.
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
   * - D1
     - PRE_N turns the precharge on at the clock's falling edge while WL still falls, so 16
       read-0 cells fight the precharge devices and VL1 rises in read phase two.
     - serious
     - New leaf prectl: the precharge waits for a replica wordline (a wldrv that is always
       selected, loaded by 16 dummy cells and a row driver's SEL_N input) to fall below a
       low NAND trip. The hold device now turns on before the read switch opens.
     - access prints ``precharge_wl_overlap_ns``, the time with the precharge gate below 80%
       of VDD while any WL is above 10% (own row ``precharge_wl_overlap``), and
       ``vl1_p2_peak_mv`` (own row ``read_vl1_phase_two``).
   * - D2
     - rowsrc's gate drivers run from VDD to RGND, so an off PMOS holds 1.52 V in standby.
     - serious
     - rowsrc's logic and drivers sit on VDG, which srcref pulls to 0 V in standby. Design
       note on the shared standby node.
     - leakage prints each block's current at ff_hot (row ``standby_leakage``).
   * - D3
     - The standby level is where the cells' leakage meets minimum diodes, set by gmin at
       the cold corners.
     - serious
     - One shared node VS with a clamp of 32 PMOS diodes carrying a designed bias current,
       and a replica VR loaded as a thirty-second of the array as the kick's target. A
       reset short from VR to VS set VR to the active level of VS and was taken out. The
       kick lands VS on VR and stops its sink after its source (design note on the kick
       follower).
     - standby (row ``standby_entry``, met at all five corners, worst 3.14% at sf_cold,
       CI run of commit 47a95b6) and powerup (row
       ``standby_entry_after_ramp``, pending: VR rides up with the supply in the ramp and
       stands 485 to 530 mV at the first entry; design note on the shared standby node).
       ``make gmin`` records
       the clamp level and the entry figures at gmin 1e-15 (design note on the clamp at
       cold and gmin).
   * - D4
     - The retention bench holds 1 us, while the cold corners drift for far longer.
     - serious
     - The hold margin is taken at the DC standby level.
     - hold_snm, 40 samples at every corner (own row ``standby_hold_snm``). retention
       itself holds 70 to 120 mV above the DC clamp at tt after its uic start (design note
       on bench CPU time).
   * - D5
     - A legal sequence stops the simulator with a time step too small at RGND.
     - serious
     - The stops were NaN left by a Newton failure, which no shorter step clears. Every
       macro bench bounds its step to 200 ps where the circuit moves, and the uic decks
       start the bias stack near its level. The remaining stops start at srcref's bias
       stack, whose nanoampere nodes the channels' charge throws volts off the rails;
       74 fF MIMs on its nodes ran powerup through at every corner but moved the stop
       into rw and retention, and were taken out. In the CI run of commit 47a95b6 rw stopped
       at ff_hot and powerup at three corners; rw now bounds its step to 100 ps, and ran at
       all five in the CI run of commit d679a82 (design note on the time step at RGND).
       powerup still stops at three corners.
     - rw writes a distinct word at every address and reads them back in a scrambled order
       at every corner (rows ``function`` and ``function_typical``, 0 errors at all five
       in the CI runs of commits ce1dcbc and d679a82); powerup's stops are pending under the
       rows they leave unmeasured (``startup``, ``standby_entry_after_ramp``).
   * - D6
     - The benches take about 24,300 CPU-seconds.
     - serious
     - Allotment and CI figures in the design note on bench CPU time.
     - Not met: 31,781 CPU-seconds in the CI run of commit ce1dcbc, 32,528 in that of
       commit 7479c7b, 38,365 in that of commit d679a82, 46,360 in that of commit 96db750
       and 51,597 in that of commit 2d243ff, 116.6 minutes on 8 cores (pending ``ci_cpu``).
   * - D7
     - The leaf schematics show no circuit.
     - minor
     - Every leaf is drawn as a schematic, with the netlists unchanged (design note on the
       leaf schematic redraw).
     - ``make netlists``, compared byte for byte with the old netlists when drawn.
   * - D8
     - Each row clamps on its own diodes while the kick aims at one replica.
     - serious
     - One shared node is both the clamp and the kick's target (D3).
     - entry, 40 samples at tt (own row ``standby_entry_mc``, ``make entry-mc`` outside CI):
       5.85% at mean + 3 sigma on the circuits of commit 87de60a.
   * - D9
     - Thin oxide holds 1.52 V for the whole of standby.
     - serious
     - Gated rail and cascoded RGX driver.
     - Design note on oxide voltage, by the rails of the leakage run at ff_hot.
   * - D10
     - The wordline drivers and delay lines leak more than the slice may.
     - serious
     - The wordline drivers' last stages and the dummy wordline cells sit on VDG. The delay
       lines and the controller are not gated yet: headers on the delay lines' write and
       kick stages saved 7 nA but moved NaN stops into retention, standby and powerup, and
       were taken out (design note on the delay lines' output stages).
     - leakage prints ``macro_pa_per_bit`` and each block's share (reported row
       ``macro_standby_leakage``).
   * - D11
     - An exit read can pass without a read.
     - serious
     - Each standby entry follows a read of the complement of the word read at exit, so
       every bit must change.
     - standby prints ``exit_read_ns`` at the last crossing and ``vl2_exit_wl_mv``.
   * - D12
     - access times one polarity per row over unwritten rows at the first crossing, and
       leakage averages while the sources drift.
     - serious
     - access reads 0 and 1 on rows 0 and 15 over the complement, each bit at its last
       crossing. leakage is taken at the DC standby level.
     - access prints ``read0_near_ns`` to ``read1_far_ns``. leakage's operating point has no
       drift.
   * - D13
     - The CPU budget has no allotment.
     - minor
     - Design note on bench CPU time.
     - That note.
   * - D14
     - rw simulates rows and columns 1 to 15 without their drawn wiring, so a write in
       every cycle with every position drawn takes 166.8 uW at tt.
     - serious
     - Access pulses from kit clock gates, WPH gated per group of four rows (wphgate),
       smaller WPH and WDRV stages.
     - activepower (design note on active power with the drawn views).
   * - D15
     - A register on the same CLK edge can change D before the write clock gate has
       clocked DR.
     - serious
     - The README gives the hold time of D, and a hold delay on D is needed.
     - dhold prints ``hold_ns`` (design note on the hold time of D).
   * - D16
     - Writes changing all 16 D bits take 158.7 uW at tt, as each change switched both
       latches of a DR flop.
     - serious
     - DR is latches, open only before a write once WDRV has fallen.
     - activepower (design note on write power with the data changing).
