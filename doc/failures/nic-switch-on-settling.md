# A unit switched on took over 100 ns to settle

## What failed
In the assembled VCO with the amplitude loop at tt, vtune 0.2 V, the band bench lost control of the swing from code 2 on. A static code 2 deck that senses unit xnic1 gave C = -74 fF and G = -1.45 mS 90 ns after enable, while the one-unit bench gave -113.5 fF and -0.31 mS at the same drive (2.094 GHz, 0.562 V). Two units at -1.45 mS each take the swing out of the loop's hands.

## Cause
The one-unit bench started from a settled operating point, but the oscillator meets a unit just after it is switched on. Its drains then fall from about vdd to about 1.07 V. The 0.4 pF follower input capacitors carry that 0.7 V step onto the follower gates, and 100 kohm returned them to gb with a 40 ns time constant. Each unit also drew that charge from gb, whose replica has about 18 kohm of source impedance, so gb sagged by 50 to 90 mV and recovered over more than 100 ns. Meanwhile M1's gate sat about 0.2 V low, its tail ran in triode (source node down to 0.04 V), and the unit gave little capacitance and strongly negative Re(Y).

Neither the drive waveform nor the tank's common mode explains it. In the sense deck the second harmonic of the tank's common mode is 12 mV and the third harmonic of the differential swing is 6 mV. A settled unit under a pure sine drifts by under 2 fF over 100 ns.

The bench reproduces the oscillator once en rises under drive. These runs are at tt, 2.094 GHz, 0.562 V, and the windows are measured from t = 0 with en rising at 1 ns.

| Run | Window | C | G |
|---|---|---|---|
| Sense deck in the VCO, code 2 | 75 to 90 ns | -79 fF | -1.44 mS |
| Bench, en rising at 1 ns | 45 to 50 ns | +3 fF | -1.61 mS |
| Bench, en rising at 1 ns | 75 to 90 ns | -94 fF | -1.35 mS |
| Bench, settled start | 95 to 100 ns | -115 fF | -0.32 mS |

## Fix, partial
The unit bench now also switches the unit on under a 450 mV drive and prints the step and G on 20, 40 and 62.5 ns after en rises (switch_step_ff and switch_g_on_ms). The mirror drives gb through an nfet follower of 200 uA with about 0.35 kohm of source impedance, so gb no longer sags when units switch on.

Shorter follower bias resistors settle the unit, but they break the nic_ac flatness, whose low end at 100 MHz needs the follower coupling corner well below it. The resistors therefore stay at 100 kohm, and the switch-on settling is still open.

| Bias resistors, with the nfet follower on gb | Step and G on at 1.95 GHz, 62.5 ns after switch-on (tt) | nic_ac flatness tt, ss_cold, ff_hot |
|---|---|---|
| 100 kohm, replica alone (first cut) | -34 fF, -2.27 mS | 19.9 % at ff_hot |
| 100 kohm | -92 fF, -2.14 mS | 5.2 %, 4.0 %, 20.1 % |
| 30 kohm | not run | 18.1 %, not run, 36.4 % |
| 10 kohm | -139 fF, -0.19 mS (-140 fF, -0.22 mS at 40 ns) | 32.2 %, 15.1 %, 50.3 % |

The scratch runs below, at tt, 2.094 GHz, 0.562 V with en rising at 1 ns, led to the gb follower.

| Change | C at 15 to 21 ns | C, G at 57 to 64 ns | gb at the end |
|---|---|---|---|
| 10 kohm, replica with 10 kohm filter | not run | -129 fF, -0.58 mS | 0.17 V |
| 10 kohm, replica scaled to 400 uA, 1 kohm filter | +5 fF | -125 fF, -0.36 mS | 0.21 V |
| 10 kohm, nfet follower at L = 0.15 um | -114 fF | -106 fF, -0.15 mS | 0.34 V |
| 10 kohm, nfet follower at L = 0.5 um, 15 um wide | -80 fF | -115 fF, -0.21 mS | 0.28 V |

With 10 kohm the remaining settling is the tail gate, which takes about 20 ns to charge from its 100 uA feed, and the static code 2 deck senses -125 fF and -0.22 mS at 2.147 GHz, as the bench predicts. The committed band bench at tt, vtune 0.2 V, then rose by 70, 76 and 76 MHz over codes 1 to 3 (see nic-unit-conductance.md for codes 4 to 7).

## Fix
The kick is now removed rather than shortened. The mirror gives each bit a hold line h0 to h3, the bit's off signal delayed by 100 kohm and 0.3 pF (XHR and XHC in scripts/make_mirror.py). In each unit two 1 um nfets (XHP and XHN) tie the follower inputs to gb while hold is high. When a bit is switched on, hold falls with a 30 ns time constant and releases the inputs about 25 ns later, after the tails have started and the drains have fallen. The coupling capacitors take the on charge through the switches, and the 100 kohm bias resistors stay, so the nic_ac flatness keeps its 100 MHz end.

| nic_unit bench, 450 mV, commit e1d6a7f | 20 ns after switch-on | 40 ns | 62.5 ns | Settled |
|---|---|---|---|---|
| tt, 1.95 GHz, step and G on | -133.4 fF, -0.07 mS | -130.1 fF, -0.18 mS | -133.1 fF, -0.21 mS | -136.7 fF, -0.27 mS |
| ss_cold, 1.95 GHz | -156.1 fF, +0.03 mS | -117.9 fF, -0.36 mS | -128.6 fF, -0.40 mS | -147.1 fF, -0.48 mS |
| ff_hot, 1.95 GHz | -85.9 fF, +0.18 mS | -85.7 fF, +0.14 mS | -85.9 fF, +0.13 mS | -86.1 fF, +0.12 mS |

Before the hold, the same bench gave -91.9 fF and -2.14 mS at tt 62.5 ns after switch-on. The band bench at tt (commit e1d6a7f, vtune 0.2 V) now rises at codes 1 to 4 by 65.6, 69.9, 79.4 and 44.0 MHz, where it fell at code 2 before. The switches add about 0.8 fF to each unit's off capacitance (16.4 fF against 15.6 fF at tt). Codes 5 to 7 still lose the swing to the units' Re(Y) at 2.2 GHz and above (nic-unit-conductance.md).
