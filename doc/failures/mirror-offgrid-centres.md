# Centres of features broke the 5 nm grid

## What failed
KLayout reported off-grid vertices on met1, via, met2, via2 and met3 in vco_mirror, and a via2 longer than 0.2 um at the replica resistors.

## Cause
The script put vias at the centres of the kit devices' pads, and a pad whose edges lie on the 5 nm grid can have its centre on a 2.5 nm point. A via of 0.15 um round such a centre has edges off the grid, and KLayout rounded one via2 up to 0.205 um.

## Fix
Every centre that the script computes, and every tile's origin, is rounded to 10 nm (snap in layout/mirror.py), so that half widths of 0.075, 0.1 and 0.13 um land on the grid.
