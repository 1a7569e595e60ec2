# Merged devices drew the mismatch of one finger

## What failed
On the core's flat extraction, nic_flat_mismatch at ff_hot spread from 14.74 to 29.22 % over its 20 samples (sigma 3.26 %), with 18.28 % at the nominal corner. In a scratch run with the bleeds widened, sample 15 at ff_hot gave -599 fF at 100 MHz for code 4 against -481 fF nominal, so the four units of bit 2 had moved together by a quarter.

## Cause
The project's extraction merges parallel fingers into one device with Magic's w of one finger and M = n. The kit's models scale each device's mismatch by 1/sqrt(l w mult) and never read ngspice's M, so a merged device drew the mismatch of a single finger for all n of them. The tails of bit 3 (176 fingers of 15 um) and the follower bias diodes of a bit (32 fingers of 0.8 um) each drew one value for a whole bit, about sqrt(n) times too wide. The schematic writes W as the total width, so it never had the fault.

Giving each unit its own tail pair in a scratch copy of the flat netlist (tried first, since two units of one bit share their sources) did not help: ff_hot still spread to 30.21 % with the unit of the next section, so the shared sources were not the cause.

## Fix
scripts/extract.py now writes mult = M on every merged device (kainic/extraction.py, carry_copies, with a test). The kit's subcircuits use mult only in the mismatch terms, so the nominal figures do not move. On the same flat netlist with mult, nic_flat_mismatch at ff_hot spread from 16.29 to 21.52 % (sigma 1.33 %), 4 samples over 20 %, read with signoff sim on a scratch configuration.

## What was left
With the mismatch scaled right, the spread of the worst samples came from the pb line of the mirror. Rerunning one sample (seed 18 at ss_cold) with the mismatch of a group of devices divided by a thousand gave these flatness figures. The sample was on the unit of nic-step-headroom-ss-cold.md with diodes of 36 um.

| Mismatch removed from | Worst flatness |
|---|---|
| Nothing | 21.59 % |
| Every L = 0.5 um device | 12.06 % |
| The tails alone | 21.29 % |
| The pfet sources at L = 0.5 um | 18.89 % |
| The pb sinks (four of W = 1 um) | 15.66 % |
| The iref diodes | 20.47 % |
| Any L = 0.15 um device (units, follower bias) | 21.51 to 22.15 % |

The pb sinks set every tail current at once, so their mismatch moved the flatness of every code together. The pb line now has sixteen sink and diode pairs in place of four (400 uA), which halves that spread.
