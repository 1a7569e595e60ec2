# The first assembled VCO lost frequency as the code rose

## What failed
The first assembly at tt ran at 1.917 GHz at code 0 and fell to 1.655 GHz at code 15, with the differential swing growing from 0.81 V to 2.09 V. The NIC code must raise the frequency by 40 to 70 MHz per LSB.

## Cause
The 3.5 mA pair tail gave about 0.9 V of differential peak swing at vtune 0.2 V, while a NIC unit stays linear only to about 0.25 V, because M1's drain-source voltage swings with the whole differential swing. Each unit also showed about -0.55 mS of Re(Y) at 1.9 GHz, so every unit switched on raised the swing further. Saturated units act as one more cross-coupled pair with its own capacitance, which lowers the frequency.

## Fix
The pair's tail went down to 3.2 mA, and a res_high_po of about 1 kohm between the NIC drains nulls the unit's negative Re(Y). The swing is now about 0.6 V at vtune 0.2 V and the frequency rises with the code, but by too little (see nic-step-too-small.md). The varactor went from 54 to 48 units per side to put code 1 back above 1.952 GHz.
