# A square via pad on a tap ring made a met1 notch

## What failed
Both DRC decks reported a met1 spacing error (m1.2, 0.14 um) at the two dummy tails of vco_mirror.

## Cause
The body of each transistor leaves through a via on the top side of its tap ring. The ring's met1 band is 0.29 um wide and the via's square pad is 0.32 um, so the pad stood out of the band by 0.015 um. On a narrow device the via sits 0.1 um from the ring's corner, and the overhang and the ring's side band left a gap of 0.1 um between two pieces of one net.

## Fix
The via on a ring band has pads 0.32 um along the band and 0.26 um across it (via1_along in layout/mirror.py), which meets the via's enclosure rules and stays inside the band.
