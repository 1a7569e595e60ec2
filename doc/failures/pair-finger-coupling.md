# The drawn pair has 20 fF more across the tank than its schematic

## What failed
The pair_capacitance row of vco_pair allows the schematic's 124 fF between lp and ln (ss_cold, with its 5 fF wire loads on each drain). The first drawing extracted to 151 fF at ss_cold (146 to 151 fF over the corners), and the row failed. The conductance row was met (9.5 to 11.4 mS against at least 8 mS).

## Cause
Extraction adds the coupling between each transistor's own finger strips, which neither the device model nor the wire loads hold. Magic's generator draws li and full-length metal 1 on every source and drain strip, 0.25 um apart. A bare half of M1 (nf = 10, 5 um fingers) extracts to 0.77 fF between neighbouring strips and 0.07 fF from a strip to the gate beside it. In the pair that gave 23 fF from each tank node to the tail and 13 fF from lp to ln. The cell's own wiring (the lp and ln trunks and bridges) adds only a few fF.

## Fix
Fixed in two steps, each run through signoff's extraction of the pair (`signoff run signoff/vco_pair.toml`).

| Attempt | Pair | Capacitance over the corners | Conductance over the corners |
|---|---|---|---|
| 1 | W = 100 um in fingers of 5 um, full metal 1 on every strip | 146 to 151 fF | 9.5 to 11.4 mS |
| 2 | The same with metal 1 over 40 % of each strip, the sources' at the top and the drains' at the bottom (the generator's viasrc and viadrn) | 139 to 144 fF | 9.455 to 11.37 mS |
| 3 | W = 80 um in fingers of 4 um, metal 1 as in attempt 2 | 114.8 to 118.5 fF | 8.848 to 9.969 mS |

The metal 1 cut took the tail coupling from 23 to 12 fF a node. The rest lies in the li strips and gate fringes, which scale with the pair's width, so the pair is now narrower. At the same 3.7 mA the narrower pair runs at a higher overdrive, so its conductance falls as about the square root of its width and stays over the 8 mS that start the tank. In the wave bench at tt on the extracted core the narrower pair starts to 90 % swing in 26.3 ns, against 24.7 ns before.
