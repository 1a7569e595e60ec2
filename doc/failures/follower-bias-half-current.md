# The NIC followers ran at half their current

## What failed
The followers carried 127 uA instead of 250 uA.

## Cause
The follower bias diode (W = 0.8 um) is narrow against the 4 um fingers of the follower's current source, so the mirror ratio was half of what the widths suggested.

## Fix
The sink feeding each bit's diode was doubled to 50 uA per unit. This puts the reference and bias branches at about 0.33 mA, over the 0.3 mA line of the current budget.
