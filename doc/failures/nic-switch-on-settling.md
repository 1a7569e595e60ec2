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

## Fix
The unit bench now also switches the unit on under a 450 mV drive and prints the step and G on 20, 40 and 62.5 ns after en rises (switch_step_ff and switch_g_on_ms). The unit's follower bias resistors went from 100 to 10 kohm. The mirror drives gb through an nfet follower of 200 uA with about 0.35 kohm of source impedance, so gb holds within about 20 mV through a switch-on.

| Change, bench at tt, 2.094 GHz, 0.562 V, en at 1 ns | C at 15 to 21 ns | C, G at 57 to 64 ns | gb at the end |
|---|---|---|---|
| 100 kohm, replica with 10 kohm filter | not run | -19 fF, -2.27 mS (1.95 GHz, 0.45 V) | 0.21 V |
| 10 kohm, same replica | not run | -129 fF, -0.58 mS (at 35 to 40 ns: -125 fF, -0.87 mS) | 0.17 V |
| 10 kohm, replica scaled to 400 uA, 1 kohm filter | +5 fF | -125 fF, -0.36 mS | 0.21 V |
| 10 kohm, nfet follower at L = 0.15 um | -114 fF | -106 fF, -0.15 mS | 0.34 V |
| 10 kohm, nfet follower at L = 0.5 um, 15 um wide | -80 fF | -115 fF, -0.21 mS | 0.28 V |

The last row is the design now. The remaining settling is the tail gate, which takes about 20 ns to charge from its 100 uA feed. At tt the nic_unit bench gives a step of -140 fF and G on of -0.22 mS 40 ns after switch-on (1.95 GHz), against -138 fF and -0.18 mS settled. The static code 2 deck then senses -125 fF and -0.22 mS at 2.147 GHz, as the bench predicts.

## Noise
The 10 kohm resistors load each drain by about 0.1 mS through the coupling capacitor, and their thermal noise reaches M1's gate above the 40 MHz corner. They are small beside the 1.2 kohm drain shunt.
