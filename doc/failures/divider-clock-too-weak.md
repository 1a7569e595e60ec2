# The divide-by-2 did not divide with weak clock steering

## What failed
With a hold pair of W = 3 um, latch loads of about 700 ohm and 0.41 V peak-to-peak from the buffer, the divider did not divide at typical, and after a first fix the latch output at ff_hot was only 0.06 V peak-to-peak.

## Cause
The clock pair could not steer the current, so the hold pair got about half of it and its loop gain stayed below 1.

## Fix
Buffer loads were raised to 1 kohm with a W = 8 um pair, latch loads to 1.43 kohm, and the hold pair was made as wide as the data pair (W = 4 um). The clock devices went from W = 4 to 3.6 um to bring the divider current back under 1 mA.
