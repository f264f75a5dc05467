# Crossing corners

The specification's five corners pair slow transistors with the cold end and the low supply, fast transistors with the hot end and the high supply, and the passives with the transistors. Before the corners count as closed, each block's shortest bench runs once, nominal, at the crossings of those ranges. `make crossings` does it by hand, and CI never runs it, because nothing under sweeps/ is a sign-off configuration.

sweeps/crossings.toml is signoff/enkfivetsram.toml with the corners of sweeps/crossings_corners.toml added, and sweeps/crossings_colslice.toml is signoff/colslice.toml with the same corners. Both set patience = 3, so that a slow run is not cut at a bench's own minutes. enkfive/crossings.py runs each bench at each corner as

    signoff sim sweeps/crossings.toml BENCH --corner NAME --samples 0 -j 1 --out build/crossings/BENCH/NAME

two runs at a time, stops any run after 30 minutes, and tables every figure printed against the rows of the configuration.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | res, cap, hbt | Differs from |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 | 85 | wcs | ss_cold in temperature |
| ff_cold | ff | 1.32 | -40 | bcs | ff_hot in temperature |
| ff_hot_lv | ff | 1.08 | 85 | bcs | ff_hot in supply |
| ff_hot_wcs | ff | 1.32 | 85 | wcs | ff_hot in passives |
| ss_cold_bcs | ss | 1.08 | -40 | bcs | ss_cold in passives |

Each crossing differs from ss_cold or ff_hot in one respect only, so a figure that moves against the specification's corner moves because of that respect. Slow and hot keeps the low supply of ss_cold, where the slow transistors have the least headroom. Fast and cold keeps the high supply of ff_hot, where the delay lines' phases are shortest and the edges fastest.

The passives of the macro are the kit's MIM capacitors and the estimated wire loads (cparasitic). The MIM capacitors are the RGND decoupling in rgnddecap (four of 25 by 25 um), the VDG decoupling in srcref (20 by 20 um) and srcref's kickback capacitor from VR to the inverted kick enable (2.3 by 2.3 um). The wire loads sit in the delay lines, prectl, predec, wldrv and columns 1 to 15. All of them follow the cap corner, 10% under typical at bcs and 10% over at wcs. The macro has no kit resistor and no HBT, so the res and hbt corners move nothing.

For the passives against the transistors we kept the supply and temperature of the specification's corner of each process. ff_hot is the hardest case of the fast transistors for what the passives act on: the standby entry, whose kick works through the kickback capacitor and the wire-loaded kick line, misses its row there on the whole macro (11.7%, pending), and the leakage row is set there. ss_cold is the hardest case of the slow transistors: it has the least write margin and the least headroom for the kick follower (design note on the kick follower's headroom at cold), and bcs gives it the least decoupling on RGND against the read assist's current.

## Results

`make crossings` at commit b9735a4 ran the first eight benches, and `python -m enkfive.crossings run crossings --bench cycles5_powered` at commit 479b8ae ran the ninth, which that commit added. The two commits differ only in the sweep files and enkfive/crossings.py, not in circuits or benches, and `make crossings` now runs all nine. Figures are nominal, so a nominal value that meets a row of 40 samples at 3 sigma does not meet that row. The benches on the extracted slice are slice_read (extracted slice alone), leakage and the two five-cycle benches (schematic with the extracted slice). hold_snm, write_margin, read_snm, junction and entry are schematic.

| Bench | Block | At the crossings |
|---|---|---|
| hold_snm | bitcell5t | met everywhere, least margin 303.1 mV at ss_cold_bcs |
| write_margin | the cell in its row | met everywhere, least margin 152.7 mV at ss_cold_bcs, no flip failures |
| read_snm | the cell in its row | met everywhere, least margin 159.6 mV at ff_hot_lv |
| junction | rowsrc | reported, at most 0.161 uA at ss_cold_bcs |
| entry | srcref and the standby node | 11.69% at ff_hot_wcs, over the 10% of standby_entry_mc; no figure at ss_hot and ff_hot_lv, where the kick outlasts the bench |
| slice_read | extracted slice | met everywhere, slowest 2.358 ns at ss_hot |
| leakage | extracted slice | under 400 pA everywhere, at most 381.9 pA at ff_hot_wcs; over the 150 pA stretch at ff_hot_lv and ff_hot_wcs |
| cycles5 | whole macro | the deck runs the macro without supplies, so its figures mean nothing |
| cycles5_powered | whole macro | reads right at four crossings; its operating point fails at ss_cold_bcs |

For comparison we ran entry and cycles5_powered at specification corners too (commit 479b8ae), with `python -m enkfive.crossings run crossings --bench cycles5_powered --bench entry --corner tt --corner fs_hot --corner ff_hot --out build/reference` and the same for cycles5_powered at ss_cold.

| Reference run, nominal | tt | ff_hot | fs_hot | ss_cold |
|---|---|---|---|---|
| entry.entry_dev_pct | 5.853% | 7.252% | no figure, the kick outlasts the bench | not run |
| entry.kick_ns | 18.79 | 19.04 | over 22.4 | not run |
| cycles5_powered q15_end (V), reading 1 | 1.199 | 1.318 | 1.077 | operating point fails |

### Standby entry with slow passives

At ff_hot_wcs the rows stand 38.8 mV, 11.69%, under the DC standby level 20 ns after entry, against 24.1 mV, 7.25%, at ff_hot. The DC level is 332.2 mV at both, so only the landing moved. During the kick VR sags to about 310 mV at ff_hot_wcs against 327 mV at ff_hot, and the rows land about 30 mV under VR at both.

The kickback capacitor causes it. It is a MIM capacitor set against the follower's gate coupling into VR, and the gate coupling, a MOS capacitance, does not follow the cap corner. At wcs the capacitor is 10% larger and pulls VR down harder than the gate lifts it. Two scratch copies of the run folders of ff_hot_wcs (commit b9735a4) and ff_hot (commit 479b8ae), not committed, ran ngspice on the same run.sp and cells.spice and the bench's script on their output, and changed only that capacitor's area, by its width and length, to its value at the other corner:

| Scratch copy | entry_dev_pct |
|---|---|
| ff_hot_wcs, kickback capacitor at its bcs area (2.08 by 2.08 um) | 7.34% |
| ff_hot, kickback capacitor at its wcs area (2.54 by 2.54 um) | 11.58% |

With the capacitor swapped, each corner comes within 0.11 points of the other, so the decoupling and the wire loads play almost no part, and the entry figure swings by about 4.4 points over the capacitor's 20% spread. The circuit is not changed here. The row is standby_entry_mc, set at tt with 40 samples, so this is a nominal miss at a corner the row does not name.

### The kick outlasts the entry bench at 85 C and 1.08 V

At ss_hot and ff_hot_lv the entry bench stops in its script with "0 kick pulses, expected 1", and at fs_hot, a specification corner, it stops the same way. KICK rises 3 to 4 ns into the run and is still high when the 26 ns transient ends, so the kick lasts more than 21.8 ns at ss_hot, 23.0 ns at ff_hot_lv and 22.4 ns at fs_hot, against 12.2 ns at ff_cold, 18.8 ns at tt and 19.0 ns at ff_hot. The kick's length is set by the kick chain's long devices (then L = 5.2 um), and it grows with temperature and with a falling supply, so at these corners the 20 ns mark of the entry figure falls inside the kick. Measured by the bench's own functions from the files of these runs, not printed by the bench, the rows stand 12.68% from the DC level at ss_hot, 6.68% at ff_hot_lv and 7.67% at fs_hot at that mark, with the kick still on. At ss_cold_bcs the kick ends 20.5 ns after SLP rises, so its 3.48% is taken just inside the kick as well. CI does not meet this, because it runs entry at tt only. The standby bench on the whole macro, which is longer, saw both kicks end at fs_hot (9.5%, design note on the shared standby node).

### The five-cycle bench has no supplies

benches/cycles5.sp includes the macro, its pin drivers and its stimulus, but not benches/supplies.spice, so neither VDD nor the pin drivers' supply is driven. Every node that the deck saves (CLK, Q0, Q15, WL0, WL15, VL1_0, VL2_0, WLEN and the bitline of column 0) stays within 0.11 V of 0 V, and q0_end and q15_end read near 0 V at every crossing. The bench's figures and its CPU time (39 to 47 s) are those of an unpowered circuit. sweeps/cycles5_powered.sp is the same deck with the supplies included before the macro, and a test keeps the two equal otherwise. It reads row 15 back as 1 at ss_hot, ff_cold, ff_hot_lv and ff_hot_wcs, and at tt, ff_hot and fs_hot, in 128 to 178 s of analysis a run.

At ss_cold_bcs and at ss_cold its operating point fails. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all fail, with singular-matrix warnings at predecoder outputs (PB0 at ss_cold_bcs, PA2 at ss_cold), and the transient never starts. The deck starts from a plain operating point, while the macro benches that run at ss_cold start from the cells' states in their .ic files (rw and access with uic, retention through its operating point). So the slow cold case of the five-cycle run is a failure of the deck's start, and says nothing yet about the macro's function there, which rw covers at ss_cold.

## Tables

Every figure each run printed. "failed" and "stopped" name the runs that gave no figures, with signoff's message below the table.

### cycles5

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| q0_end | no row; Q should read 0 | -0.0048 | -0.0046 | -0.0016 | -0.0010 | 0.0126 |
| q15_end | no row; Q should read 1 | -0.0091 **reads 0** | -0.0097 **reads 0** | -0.0014 **reads 0** | 0.0003 **reads 0** | 0.0047 **reads 0** |
| ngspice analysis (s) | | 46.87 | 44.41 | 40.56 | 39.26 | 38.77 |

### cycles5_powered

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| q0_end | no row; Q should read 0 | 0.0000 | -0.0000 | -0.0000 | -0.0000 | failed |
| q15_end | no row; Q should read 1 | 1.080 | 1.319 | 1.077 | 1.318 | failed |
| ngspice analysis (s) | | 171.7 | 170.0 | 128.7 | 140.3 | 127.5 |

ss_cold_bcs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/cycles5_powered/ss_cold_bcs/spec/cycles5_powered/ss_cold_bcs/run.log

### entry

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| clamp_mv | no row | failed | 356.2 | failed | 332.2 | 392.6 |
| vr_offset_mv | no row | failed | -0.3962 | failed | 2.481 | -1.357 |
| kick_ns | no row | failed | 12.24 | failed | 19.05 | 19.44 |
| entry_dev_mv | no row | failed | 18.92 | failed | 38.84 | 13.65 |
| entry_dev_pct | standby_entry_mc, at most 10 % (3sigma of 40 samples, here nominal) | failed | 5.312 | failed | 11.69 **missed** | 3.477 |
| ngspice analysis (s) | | 82.44 | 92.78 | 71.93 | 86.61 | 98.28 |

ss_hot failed: the post of bench entry exited with 1: post entry: 0 kick pulses, expected 1; see build/crossings/entry/ss_hot/spec/entry/ss_hot/post.log

ff_hot_lv failed: the post of bench entry exited with 1: post entry: 0 kick pulses, expected 1; see build/crossings/entry/ff_hot_lv/spec/entry/ff_hot_lv/post.log

### write_margin

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| t_w1_ns | no row | 2.563 | 1.026 | 1.641 | 1.229 | 2.367 |
| a_end_mv | no row | 648.4 | 878.6 | 758.1 | 965.8 | 558.9 |
| trip_mv | no row | 350.3 | 424.3 | 288.1 | 350.6 | 406.2 |
| margin_mv | write1_margin, at least 50 mV (3sigma of 40 samples, here nominal; set at tt, ss_cold, ff_hot, sf_cold, fs_hot) | 298.1 | 454.3 | 470.0 | 615.1 | 152.7 |
| flip_failures | write1_flip, at most 0 cells (every one of 40 samples, here nominal) | 0 | 0 | 0 | 0 | 0 |
| ngspice analysis (s) | | 19.04 | 19.14 | 19.56 | 19.83 | 23.33 |

### leakage

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| i_dds_pa | no row | 244.5 | 138.5 | 3961 | 4269 | 6.052 |
| i_rgs_pa | no row | 31.04 | 3.429 | 184.1 | 117.4 | 0.2266 |
| i_ddq_pa | no row | 2906 | 6229 | 19036 | 23896 | 723.9 |
| i_rgq_pa | no row | 205.4 | 1.599 | 3669 | 3683 | 0.1154 |
| i_ddr_pa | no row | 2533 | 17.65 | 3348 | 4074 | 0.2649 |
| i_rgr_pa | no row | 483.4 | 79.94 | 2928 | 1945 | 4.996 |
| i_ddx_pa | no row | 1115 | 2175 | 52191 | 55823 | 97.09 |
| i_ddw_pa | no row | 932.2 | 3869 | 31537 | 41606 | 101.4 |
| i_ddp_pa | no row | 396.7 | 1136 | 16797 | 20643 | 27.92 |
| i_ddd_pa | no row | 2752 | 6812 | 80042 | 97696 | 175.9 |
| i_ddc_pa | no row | 9506 | 20698 | 533650 | 654052 | 536.5 |
| slice_pa_per_bit | no row | 1.076 | 0.5546 | 16.19 | 17.13 | 0.0245 |
| shared_pa_per_bit | no row | 12.16 | 24.34 | 88.69 | 107.7 | 2.828 |
| rows_pa_per_bit | no row | 11.78 | 0.3812 | 24.52 | 23.51 | 0.0206 |
| columns_pa_per_bit | no row | 4.355 | 8.495 | 203.9 | 218.1 | 0.3793 |
| wordline_pa_per_bit | no row | 3.641 | 15.11 | 123.2 | 162.5 | 0.3960 |
| decoder_pa_per_bit | no row | 1.549 | 4.437 | 65.61 | 80.64 | 0.1091 |
| delay_pa_per_bit | no row | 10.75 | 26.61 | 312.7 | 381.6 | 0.6872 |
| controller_pa_per_bit | no row | 37.13 | 80.85 | 2085 | 2555 | 2.096 |
| vl1_0_mv | no row | 312.7 | 356.2 | 299.8 | 332.2 | 392.6 |
| vl2_0_mv | no row | 312.7 | 356.2 | 299.8 | 332.2 | 392.6 |
| vl1_8_mv | no row | 312.7 | 356.2 | 299.8 | 332.2 | 392.6 |
| vs_mv | no row | 312.7 | 356.2 | 299.8 | 332.2 | 392.6 |
| vr_mv | no row | 302.9 | 355.8 | 302.3 | 334.7 | 391.2 |
| vdg_mv | no row | 0.0021 | 0.0002 | 0.0062 | 0.0064 | 0.0000 |
| leak_pa_per_bit | standby_leakage, at most 400 pA (set at ff_hot); standby_leakage_stretch, at most 150 pA (stretch; set at ff_hot) | 29.38 | 33.21 | 347.8 standby_leakage_stretch stretch missed | 381.9 standby_leakage_stretch stretch missed | 3.221 |
| macro_pa_per_bit | macro_standby_leakage, reported (stretch; set at ff_hot) | 82.44 | 160.8 | 2919 | 3546 | 6.540 |
| ngspice analysis (s) | | 56.05 | 85.51 | 72.81 | 103.4 | 92.66 |

### junction

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| read_fwd_ua | no row | 0.0002 | 0.0001 | 0.0000 | 0.0003 | 0.0003 |
| write_fwd_ua | no row | 0.0495 | 0.0586 | 0.0595 | 0.0634 | 0.1613 |
| row_fwd_ua | rgnd_junction, reported (stretch) | 0.0495 | 0.0586 | 0.0595 | 0.0634 | 0.1613 |
| ngspice analysis (s) | | 7.045 | 8.552 | 7.662 | 6.585 | 7.730 |

### read_snm

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| snm_mv | read_snm, at least 50 mV (3sigma of 40 samples, here nominal; set at tt, ss_cold, ff_hot, sf_cold, fs_hot) | 220.2 | 235.5 | 159.6 | 174.4 | 243.1 |
| lobe_a_mv | no row | 220.2 | 235.5 | 159.6 | 174.4 | 243.1 |
| lobe_b_mv | no row | 451.6 | 509.5 | 394.3 | 452.9 | 494.2 |
| vl1_mv | no row | 20.02 | 37.03 | 30.69 | 41.20 | 17.67 |
| ngspice analysis (s) | | 8.497 | 10.64 | 7.237 | 8.443 | 10.07 |

### slice_read

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| read0_ns | no row | 1.225 | 0.5234 | 0.8345 | 0.6201 | 1.177 |
| read1_ns | no row | 2.358 | 0.9019 | 1.542 | 1.174 | 1.924 |
| access_ns | slice_access, at most 4 ns | 2.358 | 0.9019 | 1.542 | 1.174 | 1.924 |
| ngspice analysis (s) | | 2.053 | 1.992 | 1.915 | 1.977 | 2.482 |

### hold_snm

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| level_mv | no row | 304.1 | 356.0 | 302.5 | 334.8 | 391.3 |
| snm_mv | standby_hold_snm, at least 50 mV (3sigma of 40 samples, here nominal) | 336.8 | 410.1 | 308.4 | 370.7 | 303.1 |
| lobe_a_mv | no row | 336.8 | 410.1 | 308.4 | 370.7 | 303.1 |
| lobe_b_mv | no row | 336.8 | 410.1 | 308.4 | 370.7 | 303.1 |
| ngspice analysis (s) | | 2.428 | 2.121 | 2.189 | 2.842 | 2.833 |

## After the kick change

The kick now lands VS on VR, stops its sink after its source and lasts about 13 ns at tt (design note on the kick follower, commit 6e1455c), and the five-cycle bench now has its supplies. `python -m enkfive.crossings run crossings --bench entry --bench cycles5 --out build/crossings2` on commit 7efca2b (with the crossing runner's changes of this note's commit) reran those two benches at the five crossings, nominal:

| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|
| entry.entry_dev_pct | standby_entry_mc and entry_typical, at most 10% | 0.637% | stops | 3.08% | 4.07% | 0.268% |
| entry.kick_ns | no row | 20.72 | stops | 16.22 | 13.39 | 13.82 |
| cycles5 q15_end (V), reading 1 | no row | 1.080 | 1.319 | 1.077 | 1.318 | 1.080 |
| cycles5 q0_end (V), reading 0 | no row | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

The miss at ff_hot_wcs is gone (4.07% against 11.69%), and the kick now ends inside the bench at every crossing that ran. At ff_cold the entry bench stops with a time step too small at 2.0 ns, as the kick starts: the NaN of the design note on the time step at RGND, which the crossings had not met before. It stays in the pending list. The five-cycle bench reads both words right at every crossing, with its operating point replaced by the .ic start of rw.

## CPU time

The 45 crossing runs took 1997 s of ngspice analysis and 20 minutes of wall time at two runs at a time (12.5 minutes for the first 40, 7.7 minutes for the five of cycles5_powered). The longest took 186 s, far from the 30-minute stop.

## With the bias stack caps

With the MIM caps on srcref's bias stack of commit 7479c7b (design note on the time step at RGND) the entry bench ran through at ff_cold: 1.16%, kick 8.64 ns (signoff sim of sweeps/crossings.toml, entry at ff_cold, nominal, schematic, commit 7479c7b). The other crossings were not rerun. The caps were taken out again, as they moved the NaN stop into rw and retention, so the stop at ff_cold stands.
