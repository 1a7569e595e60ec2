# A negative bench capacitor made the trapezoidal method ring

## What failed
A tank bench with an ideal -0.22 pF stand-in for the NIC ran off to 250 GHz and 78 V.

## Cause
The trapezoidal method rings at its time step on a negative capacitor, an element with no physical loss behind it.

## Fix
Stand-in runs used method=gear. The benches use no ideal negative capacitor, so they run the default trapezoidal method with a 10 ps step, which measures frequency within 0.1 % of a 4 ps run (gear at 10 ps was 0.4 % low).
