# The VCO barely starts at ss_cold and vtune 1.6 V

## What failed
At ss_cold the wave bench found the swing at vtune 1.6 V still growing 100 ns after enable, at 32 mV for code 0 and 208 mV for code 2. The start-up row allows 50 ns to 90 % of the final swing.

## Cause
The pair's tail was cut from 3.5 to 3.2 mA to keep the swing at vtune 0.2 V near the NIC units' linear range. At ss, -40 C and 1.7 V, and with the tank's lowest resistance at vtune 1.6 V, that leaves the pair with little excess gain, so the oscillation grows slowly from the thermal kick.

## Attempts
Three pair tails were tried. Each figure comes from the run named beside it.

| Attempt | Pair tail | What it gave |
|---|---|---|
| 1 | 3.5 mA, M1 and M2 at 100 um | Started to 90 % in 22 ns at vtune 1.6 V and tt (first pair bench, doc/failures/pair-too-narrow.md), but overdrove the NIC units at vtune 0.2 V |
| 2 | 3.0 mA | Swing 0.55 to 0.68 V at codes 0 to 4, vtune 0.2 V, tt (attempt 4 of doc/failures/nic-step-too-small.md) |
| 3 | 3.2 mA, the design now | 387 mV at tt and 330 mV at ff_hot at vtune 1.6 V, and at ss_cold still growing (32 mV) after 100 ns (clean-clone CI run in the README) |

None yet. A pair tail that rises with vtune (or falls with the code) would give the 1.6 V end its gain back without overdriving the NIC at 0.2 V. The rows startup and swing stay on the pending list with this reason.
