# One large varactor gave the tank a Q of 2.5

## What failed
The first tank used one pfet_01v8 per side (W = 8,000 um, nf = 1,600). Without the pair, the tank's impedance peaked at only 124 ohm and the VCO did not start.

## Cause
The kit model sets the varactor's series resistance per instance, and it does not scale down with W or nf. One large device therefore showed a Q of about 2.5 in depletion, which swamped the inductor's Q of 10.

## Fix
The varactor is split into repeated units. Units of W = 50 um gave a Q near 560 at 1.9 GHz and a tank peak of 417 ohm. Units of W = 200 um (Q near 185) are used now, because 432 units made every transient 2.5 times slower. They cost about 7 % of swing at vtune 0.2 V.
