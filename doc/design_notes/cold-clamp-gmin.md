# The cold standby clamp is close to the simulator's gmin

At ss_cold the DC sweep of one standby row in the powerup bench put the clamp at 169 mV, while the row prototype's operating point had put the replica near 0.59 V. At -40 C each cell leaks well under a picoampere, and ngspice adds its default gmin of 1 pS from every node to ground, which carries 0.2 pA at 0.2 V. In that regime the level found depends on the solver, not only on the devices. At tt, ff_hot and fs_hot the cells leak tens to hundreds of picoamperes and gmin does not matter.

No change is made in this cut, because a different gmin touches every bench. The standby figures at ss_cold and sf_cold are therefore not trusted and stay on the pending list. The next step is to rerun the standby, powerup and leakage benches with gmin well under the leakage (the cell leakage sweep already uses 1e-16 S) and compare.

## Recorded run with gmin at 1e-15

The standby level is now set by the shared node's clamp and its bias (design note on the shared standby node), so gmin should no longer matter. `make gmin` shows it. It runs hold_snm, which prints the replica's DC standby level, and entry at tt, ss_cold and sf_cold without mismatch, once with sweeps/gmin_default.toml and once with sweeps/gmin15.toml. The first is signoff/enkfivetsram.toml as it is, with ngspice's default gmin of 1e-12 S. The second is a copy of it whose [spice] options add gmin=1e-15, and a test keeps the copy equal to it otherwise. Both set patience = 3 and nothing else. Each run is

    signoff sim CONFIG BENCH --corner NAME --samples 0 -j 1 --out build/gmin/LABEL/BENCH/NAME

at commit b9735a4, on the schematic (srcref, bitcell5t and colio for hold_snm; delaylines, srcref, bitcell5t, rgnddecap and rowsrc for entry). The run decks of the second set carry `.option seed=1 method=gear reltol=1e-3 klu gmin=1e-15`.

Every level and entry figure moves by under 0.2%, against the 10% allowed. Only the replica's offset from VS moves by up to 2.2%, which is 0.03 mV of an offset of about 1 mV. The hold level agrees to 0.001 mV and the margin to 0.006 mV at each corner, as an earlier run of hold_snm alone had found. The level and the entry bench's figures at ss_cold and sf_cold therefore do not depend on gmin. The standby, powerup and leakage benches were not rerun with the lower gmin.

### entry

| Corner | Figure | gmin 1e-12 | gmin 1e-15 | Change |
|---|---|---|---|---|
| tt | clamp_mv | 336.3 | 336.3 | +0.00% |
| tt | vr_offset_mv | 0.7068 | 0.7037 | -0.44% |
| tt | kick_ns | 18.79 | 18.79 | +0.00% |
| tt | entry_dev_mv | 19.68 | 19.69 | +0.03% |
| tt | entry_dev_pct | 5.853 | 5.855 | +0.03% |
| ss_cold | clamp_mv | 392.6 | 392.6 | +0.00% |
| ss_cold | vr_offset_mv | -1.357 | -1.328 | +2.15% |
| ss_cold | kick_ns | 19.52 | 19.52 | +0.00% |
| ss_cold | entry_dev_mv | 28.25 | 28.26 | +0.04% |
| ss_cold | entry_dev_pct | 7.196 | 7.199 | +0.04% |
| sf_cold | clamp_mv | 335.0 | 335.0 | +0.00% |
| sf_cold | vr_offset_mv | 0.1857 | 0.1826 | -1.71% |
| sf_cold | kick_ns | 16.89 | 16.89 | +0.00% |
| sf_cold | entry_dev_mv | 1.275 | 1.278 | +0.19% |
| sf_cold | entry_dev_pct | 0.3807 | 0.3814 | +0.19% |

ngspice analysis time (s), gmin 1e-12 and 1e-15: tt 81.05 and 82.00; ss_cold 99.22 and 97.17; sf_cold 107.4 and 107.6.

### hold_snm

| Corner | Figure | gmin 1e-12 | gmin 1e-15 | Change |
|---|---|---|---|---|
| tt | level_mv | 337.2 | 337.2 | +0.00% |
| tt | snm_mv | 375.5 | 375.5 | +0.00% |
| tt | lobe_a_mv | 375.5 | 375.5 | +0.00% |
| tt | lobe_b_mv | 375.5 | 375.5 | +0.00% |
| ss_cold | level_mv | 391.3 | 391.3 | +0.00% |
| ss_cold | snm_mv | 303.1 | 303.1 | -0.00% |
| ss_cold | lobe_a_mv | 303.1 | 303.1 | -0.00% |
| ss_cold | lobe_b_mv | 303.1 | 303.1 | -0.00% |
| sf_cold | level_mv | 335.2 | 335.2 | +0.00% |
| sf_cold | snm_mv | 304.1 | 304.1 | -0.00% |
| sf_cold | lobe_a_mv | 304.1 | 304.1 | -0.00% |
| sf_cold | lobe_b_mv | 304.1 | 304.1 | -0.00% |

ngspice analysis time (s), gmin 1e-12 and 1e-15: tt 3.491 and 2.910; ss_cold 2.805 and 2.912; sf_cold 2.201 and 2.205.

### After the kick change

`make gmin` was run again on commit a364dee, after the kick change (design note on the kick follower). The clamp level, the hold level and the hold margin are unchanged, and at tt and sf_cold every entry figure moves by under 0.5% (VR's offset by up to 1.5%, 0.003 mV). At ss_cold the entry bench with the default gmin stopped with a time step too small at 6.1 ns, as the kick starts (design note on the time step at RGND), so there is no pair to compare there; with gmin at 1e-15 it ran and gave 3.44%. The ss_cold pair of the first record above, before the kick change, moved by 0.04%.

With the MIM caps on srcref's bias stack of commit 7479c7b (design note on the time step at RGND) the entry bench at ss_cold with the default gmin ran through: 6.04%, VR 1.33 mV under the clamp level of 392.6 mV (signoff sim, entry at ss_cold, nominal, schematic, commit 7479c7b). The caps were taken out again (they moved the NaN stop into rw and retention), so the stop at ss_cold stands, and the pair at ss_cold is still missing from the record.
