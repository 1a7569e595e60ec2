# A MIM's top-plate riser sat too close to its bottom plate

## What failed
The first drawing of vco_mirror broke capm.11 in Magic (66 places) and capm.2b in KLayout (6 places), once at every MIM.

## Cause
The top plate came out on a met4 tab to a met3 riser 0.9 um left of the bottom plate's edge, so the riser's landing stood 0.7 um from the bottom plate. Metal3 that is not the bottom plate must keep 1.2 um from it in KLayout's deck and 1.34 um from the capacitor in Magic's.

## Fix
The riser now stands 1.8 um from the bottom plate (PLATE_CLEAR in layout/mirror.py), and the tile is wider by the same amount.
