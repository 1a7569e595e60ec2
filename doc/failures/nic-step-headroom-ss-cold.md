# The step at ss_cold was short of M1's drain headroom

## What failed
On the core's flat extraction the step from code 0 to code 1 at vtune 0.2 V was 33.6 MHz at ss_cold against 52.7 MHz at tt and 48.4 MHz at ff_hot (step_min, at least 40 MHz). One unit run alone at ss_cold cancelled about 15 % less than at tt at 1.95 GHz, which explains only part of the gap. The wave bench gave M1 a smallest drain-source voltage of 0.10 V at ss_cold, against 0.19 V at tt and 0.35 V at ff_hot.

## Cause
M1's drain sits one diode drop below the tank and its source one tail saturation voltage, plus the tail's share of the swing, above ground. At ss_cold, with 1.7 V and the highest thresholds, M1 runs into triode over part of each cycle, and its cancellation compresses. Cn, the drain shunt and the follower current barely move the step there. Every change that gave M1 more room moved it.

## Attempts
Each row edits the core's flat extraction in a scratch copy and runs the band bench's deck for codes 0 and 1 at vtune 0.2 V. The unedited copy gives the sign-off figures to the last digit (33.6, 52.7 and 48.4 MHz).

| Change | ss_cold | tt | ff_hot |
|---|---|---|---|
| None | 33.6 MHz | 52.7 MHz | 48.4 MHz |
| Cn halves of 6.6 um (0.174 pF) | 34.2 MHz | | |
| Drain shunt L = 3.3 um | 34.1 MHz | | |
| Replica resistor L = 2.5 um (gb lower) | 35.3 MHz | | |
| Replica resistor L = 1.5 um | 37.1 MHz | 55.3 MHz | 48.0 MHz |
| Replica resistor L = 0.5 um | 38.7 MHz | | |
| Bleeds of 7 fingers (33.6 um) | 37.5 MHz | | |
| Bleeds of 8 fingers (38.4 um) | 41.5 MHz | 56.8 MHz | 48.1 MHz |
| Bleeds of 8 fingers, diodes of 36 um | 44.3 MHz, code 0 at 1.983 GHz | | |
| Bleeds of 8 fingers, diodes of 40 um | 46.6 MHz, code 0 at 1.972 GHz | | |
| Bleeds of 8 fingers, Cn 0.121 pF, pb line of 16 | 39.8 MHz | 52.4 MHz | 43.8 MHz |
| As above, replica resistor L = 3.0 um | 40.6 MHz | 53.1 MHz | 43.8 MHz |
| As above without the replica change, amplitude level 5 % lower | 43.4 MHz | | 44.2 MHz |

A lower gb gives M1 room that the tail loses, and at ff_hot the tail then leaves saturation and the cancellation's flatness falls (19 % nominal with the replica resistor at 1.5 um and bleeds of 7 fingers). Wider diodes add capacitance to every unit switched off, about 1.6 fF a unit for 36 um, which would take nic_off_capacitance over its 20 fF. Wider bleeds take current from the diode, whose lower gate-source drop is M1's room, but its 1/gm then grows, and the phase advance that it gives the cancellation makes it peak at 1.9 GHz at ss_cold.

The table below gives nic_flat on the same flat netlists with mult (extracted-mismatch-one-finger.md), as the nominal figure at ss_cold and ff_hot and the worst of 20 mismatch samples where they were run. A negative share means that the cancellation at 1.9 GHz exceeds that at 100 MHz.

| Unit | ss_cold | ff_hot |
|---|---|---|
| As drawn | -3.7 % | 18.3 %, samples to 21.5 % |
| Bleeds of 7 fingers | -8.7 % | 15.4 % |
| Bleeds of 8 fingers | -15.8 %, samples to 25.4 % | 11.3 %, samples to 14.7 % |
| Bleeds of 8 fingers, pb line of 16 | -15.8 % | 11.3 % |
| As above, Cn halves of 6.5 um | -20.5 % | 8.6 % |
| As above, Cn halves of 5.5 um | -11.7 %, samples to 16.3 % | 13.8 %, samples to 17.3 % |
| As above, drain shunt L = 3.2 um | -10.3 %, samples to 14.6 % | 14.4 %, samples to 17.8 % |
| As above, replica resistor L = 3.0 um instead | -12.0 %, samples to 16.7 % | 14.5 %, samples to 18.2 % |
| Bleeds of 9 fingers, Cn halves of 5.0 um | -16.4 % | 11.4 % |

Cn trades the peak at ss_cold against the fall at ff_hot, since the source pole's lag grows with it.

## Fix
The bleeds M9 and M10 have 8 fingers (38.4 um, about 1.7 mA), Cn is 0.121 pF (two halves of 5.5 um), the mirror's pb line has 16 sink and diode pairs, and the amplitude loop's level is 0.121 of vdd in place of 0.127. In the sign-off run of fecaebd on the drawn core's extraction, with the tail gate bias of extracted-mismatch-one-finger.md, the step was 53.2 MHz at tt, 42.4 MHz at ss_cold and 43.3 MHz at ff_hot, the swing 444, 422 and 473 mV, and nic_flat 1.96, 11.25 and 14.47 %. With less current in the diodes the frequency now falls from code 1 to code 2 at tt and ff_hot (nic-shared-bit-oscillation.md).
