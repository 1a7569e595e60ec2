# The MIM generator's array joined its tiles through narrow strips

## What failed
Magic's generator draws a tiled MIM (nx by ny squares of at most 30 um) as separate top plates joined in each column by one metal 4 strip 0.52 um wide, and separate bottom plates joined only through a metal 4 strip of the same width along the column's side. Used as drawn, the coupling capacitors of the tank would have had about 11 ohm in series on the gate side of the upper tiles and several squares of metal 4 between tiles on the tank side. Filling the top-plate columns with metal 4 right up to the bar first broke the large-metal spacing rule (met4.5a) where the bar met the bottom-plate strips.

## Cause
The generator joins tiles for connectivity, not for low resistance, and its bottom-plate strips end level with the top plates.

## Fix
tank.py covers each side's bottom plates with one metal 3 sheet, fills each column of top plates with metal 4, and starts the met4 bar 0.5 um above the columns, clear of the strips' ends. The pin now reaches the tiles through 2.0 squares in parallel (0.09 ohm) and the farthest tile's centre through 6.0 squares (0.28 ohm).
