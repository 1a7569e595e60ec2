# The drawn pair has 20 fF more across the tank than its schematic

## What failed
The pair_capacitance row of vco_pair allows the schematic's 124 fF between lp and ln (ss_cold, with its 5 fF wire loads on each drain). The first drawing extracted to 151 fF at ss_cold (146 to 151 fF over the corners), and the row failed. The conductance row was met (9.5 to 11.4 mS against at least 8 mS).

## Cause
Extraction adds the coupling between each transistor's own finger strips, which neither the device model nor the wire loads hold. Magic's generator draws li and full-length metal 1 on every source and drain strip, 0.25 um apart. A bare half of M1 (nf = 10, 5 um fingers) extracts to 0.77 fF between neighbouring strips and 0.07 fF from a strip to the gate beside it. In the pair that gave 23 fF from each tank node to the tail and 13 fF from lp to ln. The cell's own wiring (the lp and ln trunks and bridges) adds only a few fF.

## Fix
Partly fixed. Each strip of M1 and M2 now carries metal 1 over 40 % of its length only, the sources' at the top and the drains' at the bottom (the generator's viasrc and viadrn), so that drain and source metal no longer face each other. This took the tail coupling from 23 to 12 fF a node and the row's figure to 139 to 144 fF. The rest lies in the li strips and the gate fringes of 40 fingers, which the layout cannot remove. The row still fails by 20 fF. The wire loads in cells/vco_pair.spice (5 fF a drain) and the fixed part of the capacitance budget should take the extracted figure.
