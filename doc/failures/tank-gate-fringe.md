# The drawn tank has 0.3 pF more at vtune 0.2 V than its schematic

## What failed
The tank_capacitance_low row of vco_tank allows the schematic's 1.76 pF between lp and ln at vtune 0.2 V and 1.9 GHz (ff_hot, with its wire loads of 0.12 pF on each varactor gate node and 15 fF on each tank node). The first drawing extracted to 2.05 to 2.08 pF over the corners, and the row failed. At vtune 1.6 V it gave 3.29 to 3.65 pF, against at least 3.07 pF, so the ratio of the two ends fell from 1.75 to 1.95 in the schematic to 1.61 to 1.76.

## Cause
The wire loads hold only the MIM bottom plates. Extraction also finds, on each gate node gp and gn:

| Coupling | Extracted | Source |
|---|---|---|
| To vtune | 0.58 pF | Finger strips of 1,760 varactor fingers beside their gates, and the vtune straps over them |
| To vdd | 0.49 pF | Gate poly, contact heads and gate bars over the n-well |
| To vss | 0.12 pF | MIM bottom plates, as the wire loads expected |
| To the tank node | 0.65 pF | Metal 4 over metal 3 under every MIM tile, see below |

The first two scale with the varactor's width, 8,800 um a side, so they act as a fixed capacitor beside the varactor and lower the ratio. The last is Magic counting metal 4 over metal 3 through the MIM's own top plate (capm), which shields it; it adds about 46 fF to the figure at vtune 0.2 V and is kept only as a tool note.

## Fix
Partly fixed. The varactor strips now carry metal 1 over their middle 40 % only (the generator's viasrc and viadrn), which took the vtune coupling from 0.58 to 0.43 pF a side and the figure to 2.01 to 2.04 pF (ratio 1.62 to 1.78). The rest is in the varactor's own fingers. The row still fails by about 0.28 pF, which moves the band's top at code 0 from about 1.98 GHz to about 1.86 GHz at tt. The tank's plan (fewer or shorter varactor units, or less fixed capacitance elsewhere) and the wire loads in scripts/make_tank.py must take the extracted figure.

The tank was then re-planned for the extracted figures (doc/failures/core-extracted-capacitance.md, section Tank re-plan). Its varactors have L = 0.3 um, so a side needs 4,400 um of gate instead of 8,800 um, and each gate node extracts 0.31 pF to vtune and 0.31 pF to vdd. The schematic's wire loads now hold that fringe, and the rows of signoff/vco_tank.toml take the schematic's figures with those loads.
