# The NIC step per LSB is 8 to 13 MHz

## What failed
With the frequency rising with the code, the step at the calibrated code is 8 to 13 MHz at the three corners, against 40 to 70 MHz. Code 4 also runs below code 3 at tt.

## Cause
A unit cancels -80 to -100 fF at 100 MHz in the .ac bench, but only -50 to -73 fF at 1.9 GHz, and still less at the tank's swing of about 0.6 V. The lag of M1's source node and a follower gain below 1 eat the cancellation, and the unit adds negative conductance at large swing even when its small-signal Re(Y) is nulled.

## Attempts
Each attempt was run at tt with codes 0 to 4 at vtune 0.2 V, 40 ns per code, on the assembled core with the buffer as its load.

| Attempt | Change | Steps, codes 0 to 4 (MHz) | Swing, code 0 to 4 (V) |
|---|---|---|---|
| 1 | Pair tail 2.5 mA, M1 16 um, 1.8 kohm between the drains | +10, +4, +24, -24 | 0.43 to 0.85 |
| 2 | As 1, Cn 0.2 pF, 1 kohm between the drains | +13, +7, +29, -23 | 0.45 to 0.68 |
| 3 | As 2, NIC tails twice as wide, gb 53 mV lower | +10, +5, +27, -25 | 0.45 to 0.74 |
| 4 | As 1, pair tail 3.0 mA, 1 kohm between the drains | +10, +6, +24, -20 | 0.55 to 0.68 |
| 5 | As 4, M1 back to 32 um, pair tail 3.2 mA, 48 varactor units | +13, +6, +35, -36 | 0.60 to 0.83 |

Attempt 5 is the design now. Attempt 4 with 48 varactor units had put code 1 at 1.953 GHz, but M1 at 16 um made the cancellation 24 to 26 % less flat at 1.9 GHz, so M1 went back to 32 um.

## Open
The row step_min stays on the pending list. The next things to try are more tail current per unit with a narrower M1, and a Cn split between M1's source and a drain-side capacitor.

## Rebalanced unit
The unit was resized on the one-unit bench (nic_unit), which drives one unit at code 1 with a differential sine through 2 ohm per side and reads C and G from the fundamental. The first cut reproduced there at tt with -45.3 fF at 0.45 V and 1.95 GHz, against -46 fF in the earlier hand runs.

The unit now has Cn = 0.2 pF, 2.6 mA tails at L = 0.5 um, M1 at 48 um, M3 at 32 um with a 1.3 mA pfet bleed beside it, 0.6 mA followers and a 1.2 kohm drain shunt. The table gives its step at 0.45 V and 1.95 GHz from `signoff sim signoff/vco.toml nic_unit --corner C --samples 0`.

| Corner | Step | Expected step per LSB (2.22 pF tank) |
|---|---|---|
| tt | -136.5 fF | about 60 MHz |
| ss_cold | -148.1 fF | about 65 MHz |
| ff_hot | -86.1 fF | about 38 MHz |

tt and ss_cold now fall inside the 91 to 160 fF that 40 to 70 MHz needs. ff_hot is still short, because the follower and M1 lose gain to output conductance at 85 C (loop gain 0.46 against 0.57 at tt in an .ac run) and the res_high_po shunt is about 9 % lower there. The row step_min stays pending until the band bench confirms it on the assembled VCO.
