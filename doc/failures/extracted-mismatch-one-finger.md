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

## Bit 0's own bias
On the unit of nic-step-headroom-ss-cold.md with the pb line of 16, the sign-off run of d3ff47b still had one sample over: 20.71 % at ff_hot in sample 14, for code 1, where the other codes of that sample stayed near 15 %. Code 1 switches on the lone unit of bit 0, whose tail current comes from one tail gate diode and one pfet source. The same rerun of that sample gave these figures.

| Mismatch removed from | Worst flatness |
|---|---|
| Nothing | 20.71 % |
| Every L = 0.5 um device | 15.66 % |
| The small nfets at L = 0.5 um, tail gate diodes among them | 17.22 % |
| The pfets at L = 0.5 um, the tail gate sources among them | 18.85 % |
| Every L = 0.15 um device | 19.85 % |
| The pb sinks | 20.67 % |
| The tails | 20.90 % |

Each unit's tail gate diode and its pfet source are now twice as wide (200 uA), and so is the switch between them, since with the first switch the extra drop lowered every tail current and the step at ss_cold with it. On the flat netlist with that change, nic_flat_mismatch gave 13.05 to 19.62 % at ff_hot and 9.03 to 16.32 % at ss_cold, with the nominal figures unchanged (14.43 and 11.25 %).

The first drawing of that change kept five fingers and made them wider (5.5 um in the diode, 8 um in the source). Its tail gate mirrors then no longer matched their references' finger widths, every tail current moved, and nic_flat went to 21.06 % at tt, 52.86 % at ss_cold and 2.31 % at ff_hot (sign-off run stopped after the nic_ac bench). The mirror now doubles the fingers at the references' widths (ten of 2.75 um and ten of 4 um, the switch two of 5 um). On the drawn core's extraction this gave 1.96, 11.25 and 14.47 % nominal, and 13.72 to 18.57 % at ff_hot and 8.64 to 16.47 % at ss_cold over 20 samples (signoff sim on a scratch configuration).
