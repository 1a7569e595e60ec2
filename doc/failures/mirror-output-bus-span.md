# The bit-0 and bit-1 tail outputs were open

## What failed
LVS of the first vco_mirror found s0p, s0n, s1p and s1n each short of the tails' drains, and four nets in the layout made only of tail drains.

## Cause
Each tail output leaves on a met3 stub in a gap between tail columns near the middle. A bus ran only between the first and the last riser of its net, and the bit-0 and bit-1 units sit in the middle columns, so their buses ended before the gaps where their stubs stood. The stubs met no bus, and the labels at the top edge named empty metal.

## Fix
The routing of a band takes each stub's place as a point that its bus must reach (reach in layout/mirror.py).
