# Delay lines' output stages in standby

## What failed

The delay lines stay on VDD in standby, and each of their six output buffers (WLEN, RPH, WPH, WDRV, SEN, KICK) holds its output low with the pull-up off and VDD across it: 45.2 um of 0.2 um PMOS. With the rest of the block the delay lines draw 97.0 nA at ff_hot, 379 pA per bit of the whole macro's figure (leakage, signoff sim, ff_hot, commit 83662b6, schematic with the extracted slice).

## Headers, tried and taken out

The output stages' PMOS took their source from a rail that a header switched off in standby, with the body on VDD. Every output stayed driven low by its NMOS, whose gate is on VDD through the taper.

| Device | Size | Gate | Served |
|---|---|---|---|
| MHDO | 20/0.13 um | SLP | VDO: the WPH and WDRV stages, which rise together in a write |
| MHDK | 12/0.13 um | SLEEP6 | VDK: the KICK stage; SLEEP6, an inverter on SLEEP5, turned it off only after the kick |
| CVDO, CVDK | 10 fF, 5 fF | | wire loads of the two rails |

The read stages (WLEN, RPH, SEN) stayed on VDD. With all five active stages on one 20 um header, access rose from 2.345 to 2.413 ns at ss_cold and from 1.667 to 1.705 ns at tt: WLEN rose 12 ps later and WL0 followed 14 ps later still (access, signoff sim against a scratch copy of the same run folder with the old delay lines). Access is the macro's main figure, and the three read stages hold 20 um of the 45 um.

Scratch copies of the leakage deck at ff_hot, schematic:

| Variant | Delay lines (nA) |
|---|---|
| as before | 97.0 |
| every output stage's PMOS left floating (floor of the rest of the block) | 58.2 |
| all six stages gated, a header for each at its stage's width and length | 74.5 |
| all six stages gated, 20 um on five and 9 um on the kick | 76.2 |
| all six stages gated, a header for each at twice its stage's width, 0.13 um | 86.8 |
| write and kick stages gated, 12 um on the write stages | 87.9 |
| write and kick stages gated, 20 um on the write stages | 89.4 |

With the write and kick headers, signoff sim (one corner each, schematic with the extracted slice) gave 89.9 nA for the delay lines and 3519 pA per bit for the whole macro at ff_hot, access 2.346 ns at ss_cold (2.345 before), write-1 margin 152.6 mV at ss_cold (nominal), exit 7.96 ns at ss_cold, and the kick fault still caught (entry 84.3% at tt). But the same runs moved the NaN stops of the time step at RGND into benches that had run:

| Bench | Before (CI run of commit 47a95b6) | With the headers (signoff sim) |
|---|---|---|
| retention | 0 errors at all five | stops at 37.8 ns at ss_cold |
| standby | runs at all five | operating point fails at sf_cold |
| powerup | runs at tt and ss_cold | runs at sf_cold only |
| rw, 200 ps bound | stops at ff_hot | stops at sf_cold at 192.8 ns |

The saving, 7 nA or 28 pA per bit of a macro figure of 3547 pA per bit (2555 of it the controller), did not pay for three rows that could no longer be measured, so the headers were taken out. They come back once the bias stack's stops are cured (design note on the time step at RGND). The remaining 58 nA of the block is spread over the hundreds of small devices of the delay chains, each stage with one device off.
