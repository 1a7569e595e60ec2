# The NIC step is short at ss 1.7 V 85 C

## What failed
The band bench at the crossing ss 1.7 V 85 C (ss_hot in crossings/crossings.toml) gives a step of 29.8 MHz from code 0 to code 1 at vtune 0.2 V, against at least 40 MHz for step_min. Every corner calibrates at code 0 there too, so the row reads that step. At ff 1.7 V 85 C the step is 40.2 MHz. The locked corners meet the row, the lowest being ss_cold at 43.4 MHz (clean-clone run of 48ec70c), and the other five crossings give 50.4 to 57.6 MHz.

| Run at ss 1.7 V 85 C | Loop | Swing (mV) | step_min (MHz) |
|---|---|---|---|
| make crossings of 1f082d2 (doc/crossings.md) | Replica at 1.5 times the density, level 0.100 of vdd | 415 | 29.8 |
| The same tree with the loop of d117783 (`signoff sim crossings/crossings.toml band --corner ss_hot --samples 0`, scratch copy) | Replica at 3 times the density, level 0.121 | 383 (wave bench) | 33.7 |

## Cause
Not settled. The step was short before the loop was changed, so the loop is not its main cause, but the larger swing that now meets the swing row at this crossing costs about 4 MHz of step, since a unit's cancellation compresses with the swing (doc/failures/nic-step-headroom-ss-cold.md). At 1.7 V the NIC arm has the least headroom, and at 85 C the slow devices need more gate drive for the same current than at ss_cold, where the unit was last sized. The frequency also falls from code 3 to code 4 at this crossing (2.097 to 2.071 GHz), the shared-source latch of doc/failures/nic-shared-bit-oscillation.md.

## Fix
None yet. The swing row and the step row pull against each other at this crossing through the loop's level, so the unit's headroom at low supply and 85 C must grow, for example with the separate tail pair of every unit that the plan's third revision asks for, which also takes the mirror's tail wiring off M1's source. The case stays on signoff/pending under crossings until then.
