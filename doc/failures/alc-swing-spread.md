# The regulated swing spread over the corners

## What failed
With the first detector and error amplifier, the regulated swing was 0.254·vdd at ss_cold, 0.256·vdd at tt and 0.275·vdd at ff_hot, which put ff_hot above the NIC units' limit of about 0.5 V.

## Cause
Two errors added to the level. The detector's own drop is that of an exponential device driven by a sine, about n·kT/q·ln(2πA/(n·kT/q))^0.5, so it grows with temperature (61 mV at ss_cold, 68 mV at tt, 87 mV at ff_hot, gate-referred), and a replica at the detector's current density cancels only its DC part. Then the first error amplifiers (a degenerated pair into plain mirrors) had a DC gain near 13, so the offset needed to hold the tail gate moved with the gate voltage (up to 11 mV at the detector, about 33 mV of swing).

## Attempts
Each run is the plain deck of the tank, pair, loop, buffer, mirror and bench inductor at code 0, 150 ns from enable.

| Attempt | Change | Swing over vdd (ss_cold, tt, ff_hot) |
|---|---|---|
| 1 | Replica at the detector's density, mirror-load amplifier | 0.254, 0.256, 0.275 |
| 2 | Replica at 6 times the detector's density | 0.201, 0.208, 0.217 (the offset now dominant: 11, 7.6 and 2.5 mV at the detector) |
| 3 | Folded-cascode amplifier | 0.262, 0.272, 0.273, with the creep of the switched integrator (see the note on the start-up overshoot) |
| 4 | Level trimmed, kick integrator, degenerated pair | 0.251, 0.257, 0.258 at vtune 0.2 V and 0.251, 0.256, 0.259 at vtune 1.6 V |

## Fix
The replica runs at six times the detector's current density (one finger at 30 uA against four fingers at 20 uA). For a sine of about 6 n·kT/q, the extra gate-source drop n·kT/q·ln 6 matches the detector's drop and follows it with temperature. The error amplifier is a folded cascode with a DC gain of several hundred, so the residual offset is below 4 mV at the detector at every corner. Its input pair was later left undegenerated for loop speed (see the note on the code-step overshoot).

## Hot and low supply
The detector was later redrawn as two fingers of 4 um, and the replica stayed one finger of 4 um, so the replica ran at three times the detector's density, not six. With the level lowered to 0.121 of vdd for the NIC step at ss_cold, the wave bench at the crossing ss 1.7 V 85 C (`signoff sim crossings/crossings.toml wave --corner ss_hot` on 46a9cf5) found a swing of 383 mV, under the 400 mV of the swing row. Its start-up (34.7 ns) and hd3 (-41.7 dBc) were met. The same bench on d117783, before the pair was narrowed, gave 383.2 mV, so the miss came with the lower level and not with the pair.

The swing fell with temperature at both process corners, about 9 % at ss from -40 to 85 C, because the replica's extra n·kT/q·ln 3 grew faster than the drop that the detector keeps on a sine. Each attempt below changes only vco_alc, in a scratch copy of the wave bench's start-up deck (code 0, vtune 0.2 V, 100 ns from enable, the extracted core of 46a9cf5, signoff's .spiceinit), and gives the differential peak swing over the last 15 ns in mV.

| Attempt | Replica, level | ss_hot | ss_cold | tt | ff_hot | ff 1.7 V 85 C | ff 1.9 V -40 C |
|---|---|---|---|---|---|---|---|
| Before | 3 times the density, 0.121 of vdd | 385.3 | 425.5 | 446.8 | 475.1 | 406.7 | 504.4 |
| 1 | 1.5 times (a copy of the detector at 30 uA), 0.107 | 446.9 | 448.3 | 482.7 | 515.2 | 455.3 | not run |
| 2 | The same density (a copy at 20 uA), 0.100 | 486.5 | 466.1 | 506.3 | 540.9 | 485.1 | 517.7 |
| 3 | 1.5 times, 0.100 | 417.6 | 420.9 | 452.9 | 483.4 | 426.3 | 481.1 |
| 4 | 1.5 times, 0.097 | 404.0 | 408.2 | 439.1 | 468.6 | 412.7 | 466.9 |

At 1.5 times the density the swing is flat in temperature at both process corners (417.6 and 420.9 mV at ss, 483.4 and 481.1 mV at ff 1.9 V). The same density over-corrects, with the hot corner above the cold one. Attempt 3 is the design now. It keeps ss_cold a little below its former swing, so that the NIC step there is not reduced, and leaves 4 % of margin at the lowest crossing. The swing still scales with vdd by design.
