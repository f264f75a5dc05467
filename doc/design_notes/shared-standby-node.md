# Shared standby node

## What failed

In the first macro each row clamped its own sources on a pair of minimum NMOS diodes, and the standby level was wherever the cells' leakage balanced those diodes. That current spans decades over the corners. At ss_cold and sf_cold the row leaks well under a picoampere a cell, so the level was set by the simulator's gmin (169 mV in one run, 590 mV in another). The kick aimed at a replica row that settled as slowly as the rows it corrected, and its follower had no headroom at 1.08 V (standby_entry 37% at ss_cold). With mismatch the rows' own clamps spread wider than the 10% window. rowsrc's gate drivers ran from VDD to RGND through standby, so an off PMOS of up to 2 um held 1.52 V and the slice leaked 4130 pA per bit at ff_hot.

## The design now

All sixteen rows share one node, VS. In standby each row ties VL1 and VL2 to VS through MT1 and MT2 (1 um, gate SLP), and its switches are off with their gates at RGND. srcref holds VS with a designed level:

- 32 clamp units, each a diode-connected PMOS of 0.25/4 um from VS to VSS (gate and drain at VSS, body at VDD).
- A bias current of a few nanoamperes from a stack of twelve 0.15/100 um PMOS with their gates at VS, split 32 to 1 by a row of 0.15/1 um PMOS whose gates sit on VR. VS gets 32 parts and VR one. The model leaves the inner nodes of such long devices far outside the rails at times (design note on the time step at RGND).
- VR is the replica: eight cells with BL at VDD, WL low and both sources on VR, plus one clamp unit. It is loaded as one thirty-second of the array with its clamp, so VR and VS settle to the same level, and VR is the kick's target.

The clamp then carries most of the bias, and the cells only shift the level. The level moves from 0.33 V to 0.39 V over the corners in the prototype, against 0.17 V to 0.59 V before. The DC level of VR lies within 4 mV of VS at every corner, and the leakage bench prints both (VS 332.2 mV, VR 334.7 mV at ff_hot, schematic, leakage run).

The kick drives the rows from their active levels to VR in the entry cycle. MKS charges K, the follower MKF (gate on VR) holds K one threshold above VR, and MK1 and MK2 pull VS down towards VR while the mirror MFD and MK3 sinks the rows that sit above it. The kick lasts about 13 ns at tt (delaylines kick chain, 4.3 um long stages).

## Why a PMOS clamp

The plan asks for a clamp at a diode-connected NMOS threshold. An NMOS diode gave 0.26 V at ff_hot and 0.44 V at ss_cold in the prototype, while the PMOS unit with its body at VDD gives a flat 0.33 V to 0.39 V, because its body effect rises with the level it clamps. This is a change to the plan, and the README's block table lists the clamp as it is built.

## Gating the periphery

The shared header MGA and MGB feeds VDG, which is VDD in active mode and 0 V in standby. rowsrc's logic and gate drivers, the last two stages of each wldrv and the dummy wordline cells sit on VDG. Every held node is still driven in standby: switch gates sit at RGND through the drivers' NMOS, WL is held low by the wordline NMOS, and SEL_N stays high from the decoder on VDD. The design note on oxide voltage gives the voltages that result.

| Figure at ff_hot (schematic, leakage run) | Value |
|---|---|
| Slice standby current per bit (the specification's row) | 379 pA |
| Slice alone (VDD and RGND) | 4.14 nA |
| Shared reference and replica (VDD and RGND), sixteenth counted | 30.9 nA |
| Whole macro per bit, every block | 3572 pA |
| of which the controller | 2555 pA |
| of which the delay lines | 382 pA |

The controller (654 nA at ff_hot) and the delay lines (98 nA) are not gated. They stand in the pending list under the whole macro's row.

## Start-up

VR settles through its one bias unit and one clamp unit, so it needs far longer than the 150 ns between the end of the supply ramp and the first entry of the powerup bench. It was first thought to start from 0 V; the runs of the section after the supply ramp show that it rides up with the supply instead. A reset short from VR to VS was tried to start VR fast; it set VR to the active level of VS, far under the standby level at the hot corners, and was taken out (below).

## Entry and the reset short

Once the standby deck ran through (200 ps step bound, design note on the time step at RGND), the first entry missed the 10% window at three corners in the CI run of commit ce1dcbc: 13.0% at tt, 63.5% at ff_hot and 77.6% at fs_hot (4.8% at sf_cold; the deck stops at ss_cold). The deck's waveforms at tt:

| Node, standby deck at tt | Before entry | During the kick | 2 ns after the kick | DC level in standby |
|---|---|---|---|---|
| VR | 324.8 mV | falls to 307.7 mV | 324.4 mV | 337.0 mV (reference array) |
| VL1 and VL2 of rows 0 and 8 | 0 V | 292.7 mV | 305.7 mV | 336.3 mV (reference array) |

- VR started from the wrong level. A reset short tied VR to VS, and in active mode VS carries no row, so no cell leakage lifts it and its clamp holds it low: at ff_hot the deck's operating point, with reset held, had VS at 97.3 mV and VR at 97.4 mV (scratch copy of the CI run's standby deck, operating point only), against 332 mV in standby. After the reset, VR climbed on its one bias unit far too slowly: 96 mV at the entry at ff_hot, 41 mV at fs_hot, 324.8 mV at tt. The short helped only where VS in active mode lies above the standby level.
- The kick's follower lands the lines 15 mV under VR, and VR itself sags 17 mV while the kick draws on it.
- The entry figure is taken 20 ns after the entry, where the kick (19.1 ns at tt) has just ended.

Fix: the reset short (MRS1 to MRS3, with its inverter MPR and MNR and the RST_N port) is gone. With it gone, the operating point puts VR at 335.0 mV at ff_hot and 337.0 mV at fs_hot (scratch operating points, against 332.2 and 330.7 mV in standby).

| standby.entry_dev_pct (signoff sim, one corner each, schematic with the extracted slice) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| with the reset short (CI run of commit ce1dcbc) | 13.0% | stops | 63.5% | 4.8% | 77.6% |
| without it | 9.6% | stops at 97.5 ns | 11.7% | 4.0% | 9.5% |

VR now settles after power-up through its one bias unit alone, so the first entry after the supply ramp waits on that (row standby_entry_after_ramp, pending). The rest of the miss at ff_hot was the kick's own offset, its release and its length, which the design note on the kick follower takes up.

A strong copy of the replica was weighed for a fast start: many bias units into as many clamp units, with no cells, tied to VR while the macro is active. Its level is that of the clamp alone. The scratch operating points of the entry bench with the eight replica cells taken off VR (nominal, schematic, commit aa788d1, before the kick change, which leaves the DC levels alone) show what the cells add:

| Corner | VR with its cells (mV) | VR without them (mV) |
|---|---|---|
| tt | 337.0 | 330.7 |
| ss_cold | 391.2 | 390.3 |
| ff_hot | 334.7 | 272.9 |
| sf_cold | 335.1 | 333.4 |
| fs_hot | 334.8 | 266.2 |

At the hot corners the cells lift the level by 62 to 69 mV, about 20%, so such a copy would start the kick at the wrong level. It was not built.

## After the supply ramp

With the caps on the bias stack of commit 7479c7b (design note on the time step at RGND) the powerup deck ran through at every corner, which showed what the start-up paragraph above guessed wrong: VR does not start low, it rides up with the supply. The splitter's gates on VR, MGR's gate and CKB couple it to VDD and to nodes that follow VDD, so at tt VR stood at 0.49 VDD through the ramp, 592 mV at its end (100 ns), and fell only to 523 mV by the entry at 250 ns, through its one clamp unit. The entry then lands the rows on VR, far above the clamp level.

| powerup, signoff sim, commit 7479c7b (with the stack caps), schematic with the extracted slice | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| clamp level (mV) | 336.3 | 392.6 | 332.2 | 335.0 | 330.8 |
| VR at the entry (mV) | 523.6 | 530.3 | 496.1 | 490.4 | 484.6 |
| standby_entry_after_ramp | 45.9% | 10.6% | 39.4% | 35.2% | 31.6% |
| startup, faults | 0 | 0 | 0 | 0 | 0 |

A MIM from VR to VSS was tried to divide the coupling down to the level (scratch copies of these runs with the cap added to srcref):

| Cap VR to VSS | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | 45.9% (VR 524 mV) | 10.6% (530 mV) | 39.4% (496 mV) |
| 10 x 10 um, 150 fF | 19.0% (270 mV) | 40.1% (217 mV) | 5.1% (327 mV) |
| 14 x 14 um, 294 fF | 42.8% (177 mV) | 57.5% (136 mV) | 31.0% (228 mV) |

A divider sets VR in proportion to the supply and to each corner's capacitances, while the clamp level is nearly flat, so the size that lands ff_hot leaves ss_cold 45% low, and the sizes between them miss both (interpolated: about 65 fF for ss_cold, 110 fF for tt, 145 fF for ff_hot). It was not kept. What would meet the row is a reference that reaches its own DC level within the 150 ns after the ramp, and VR's level is set by nanoamperes.

The stack caps were taken out again, as they moved the NaN stop into rw and retention (design note on the time step at RGND). Without them the powerup deck stops at four corners; at ss_cold, where it runs, VR stood at 527 mV at the entry (commit 6e1455c), so it rides up with the supply there too.
