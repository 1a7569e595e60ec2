# Wide single devices made the upper bits cancel differently

## What failed
At ff_hot the nic_ac bench gave a flatness of 25.6 %, while bit 0 alone gave 16.1 %. A unit in bit 3 cancelled -116 fF at 100 MHz and -86 fF at 1.9 GHz, against -108 fF and -91 fF in bit 0.

## Cause
Each bit had one tail device of W = 2^b times the unit width with 2^b times the fingers, and one diode and one source of the same kind. The kit's model treats a device with many fingers differently from the same fingers as separate devices, and the wide tails of the upper bits came out with a different output conductance.

## Fix
scripts/make_mirror.py now repeats the unit's tail, tail diode, tail source, follower sink and follower diode 2^b times in bit b. Every unit then sees the same devices, and each copy takes its own mismatch draw. The same ff_hot run gave 16.1 % for every code.
