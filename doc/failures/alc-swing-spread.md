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
