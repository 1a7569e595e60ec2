# The divide-by-2 stayed balanced and never toggled

## What failed
In the first divider bench, outp and outn stayed equal within 50 uV and fdiv stayed low.

## Cause
A perfectly symmetric deck keeps both CML latches balanced, since a differential clock alone cannot pick a state.

## Fix
Every bench that starts the chain gives the divider outputs a thermal-level kick (100 nA for 120 ps) next to the tank's kick, and says so in the fixture.
