# The NIC follower pole sits near 4 GHz

## What failed
In the first nic_ac runs the cancellation was 66 % less flat at 1.9 GHz than at 100 MHz, and Re(Y) of the switched units was strongly negative (DR3).

## Cause
A 0.25 mA follower gives about 1.25 mS of gm against 30 to 50 fF of gate load, so its gain is about 0.8 with 0.47 rad of lag at 1.9 GHz. That leaves roughly -500 to -800 ohm of series resistance, which the diode size cannot null without pushing M1 into triode.

## Fix
Partial. M1 to M4 were put in deep n-well with bodies on their sources, M1 was narrowed from 48 to 32 um, and the follower coupling capacitor was raised from 0.1 to 0.4 pF. Flatness came to 13 % at typical, but Re(Y) is still about -0.55 mS per unit at 1.9 GHz and the pole is still below the 10 GHz that the plan asks for. A faster follower needs more current than the unit budget holds.
