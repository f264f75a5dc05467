# Kick follower: net name clash and kickback into the replica

The first standby runs drove every row to 0.74 V at tt against a replica level of 0.25 V.

Two causes. The row's internal kick node was named `kick` next to the port `KICK`, and SPICE names are case-insensitive, so the kick switch tied the follower rail to the KICK pulse. The node is now `kmid`. Then the follower's gate capacitance coupled the 0.8 V rise of the kick rail into the high-impedance replica node, which jumped by 0.45 V.

Fix: the follower is a 16 um PMOS of minimum length, the replica node carries a 4 x 4 um MOS capacitor, and a 1.4 x 1.4 um MIM capacitor from the replica node to the inverted kick enable takes out the first-order kickback. The rows' kick sink is a third of the srcref bias, which puts the row current density close to the follower's. At tt the rows now land 16 mV under the replica.

## Landing under VR and the release step

Once the reset short was gone, the first entry still missed at ff_hot (standby_entry 11.7%). The entry bench's waveforms at ff_hot (nominal, schematic) showed three errors of about the same size:

| Error at ff_hot | Cause |
|---|---|
| Rows land 32 mV under VR during the kick | MK2 (9 um) carried the same current as MKF (12 um) at a higher density, so VS settled one gate-source difference under VR |
| Rows jump 14 mV at the end of the kick | KICK stopped the MK3 sink at once, while kickb, one stage later, still held MKS and MK1 on, so MK2 poured unbalanced current into VS |
| VR sags 8 to 16 mV during the kick | CKB (2.3 by 2.3 um) took out more than MKF's kickback |

Fix: MK2 is 12 um like MKF; the sink (MFDS and MK3S) follows kickd, an inverter after kickb, so it stops only after MKS and MK1 are off; CKB is 2.07 by 2.07 um, where the sag is near zero at tt (1.6 um gave +27 mV, 2.3 um -16 mV). The kick chain's long stages went from 5.2 to 4.3 um, so the kick ends about 7 ns before the 20 ns mark (13.2 ns at tt, 18.5 ns at fs_hot) and the rows sit at their landing when the figure is taken.

| entry.entry_dev_pct, entry bench, nominal, schematic | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| before (signoff sim, commit aa788d1) | 5.85% | 7.20% | 7.25% | 0.38% | no figure: the kick outlasts the 26 ns run |
| after (scratch copies of those runs with the new srcref and kick chain) | 0.41% | stops with NaN at 6.1 ns | 0.50% | 2.96% | 1.18% |

On the macro's standby bench at ff_hot (signoff sim, schematic with the extracted slice) the worse entry went from 11.7% to 1.28%.

## Leakage of kickd's inverter

After the change above the leakage bench at ff_hot gave 414.0 pA per bit against the limit of 400 (signoff sim, commit b4459ca, schematic with the extracted slice); srcref's supply rose from 24.0 to 31.9 nA. In standby kickb is high and kickd low, so MPKD (2/0.13 um) sat off with the whole of VDD across it. Scratch copies of that run: MPKD at 0.15/1 um took 7.47 nA off srcref's supply, MK2 back at 9 um only 0.04 nA.

Fix: MPKD is 1/0.5 um. It only charges the 16 um of sink gates at the start of the kick, and adds 0.28 nA at ff_hot. The leakage bench gives 386.1 pA per bit again, and the nominal entry at tt 0.71% (signoff sim, commit 7479c7b, which also held the bias stack caps of the design note on the time step at RGND; they carry no DC current and were taken out again).
