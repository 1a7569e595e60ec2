# NIC tail output resistance bent the cancellation at ff_hot

## What failed
With the tails at L = 0.3 um, nic_ac at ff_hot gave 27.3 % flatness. At L = 0.5 um (330 um wide for 2.6 mA), the rebalanced unit gave nic_flat of 5.2 % at tt, 4.0 % at ss_cold and 20.05 % at ff_hot. nic_flat_mismatch had 15 of 60 samples over 20 %, worst 25.7 % at ff_hot. These figures come from nic_ac at each corner, 20 samples a corner, on commit 783ab1d.

## Cause
Each tail sits at about 0.33 V at its drain in the nic_ac operating point, only 0.16 V above its Vdsat at ff_hot. Its output conductance there is 0.76 mS at ff_hot, 0.63 mS at tt and 0.50 mS at ss_cold. Through the unit's follower coupling (100 kohm on 0.4 pF), a real part at M1's source adds a term to Im(Y) that falls as 1/f², so the 100 MHz cancellation of code 1 reads -110.6 fF against about -96 fF from 300 MHz up.

A scratch deck of nic_ac at ff_hot cancelled the tails' conductance with -1.31 kohm through 1 uF on s0p and s0n. Code 1 then ran from -100.5 fF at 100 MHz to -102.4 fF at 1.9 GHz, a flatness of 1.9 %. The same deck at tt and ss_cold gave 11.7 % and 19.5 %, because the unit's own cancellation rises toward 1.9 GHz there and the tails' conductance offsets it. The tails' conductance therefore helps at tt and ss_cold and hurts at ff_hot, and a change of the tails moves the figure at ss_cold against the one at ff_hot.

A longer tail lowers its conductance but adds gate-drain and junction capacitance at M1's source. That capacitance makes the unit cancel more, makes the rise toward 1.9 GHz at ss_cold steeper, and makes G on more negative.

The mismatch spread came mostly from small bias devices shared by many units. These are the pb line's 1 um sink and 4 um diode, the gb replica and its buffer diode, and the 0.8 um follower bias diode of each unit, which feeds 112 times its width in bleeds and follower sources. At ss_cold the samples of the 0.5 um design spread the tail current from 1.69 to 2.24 mA and the diode current of unit 0 from 0.40 to 0.98 mA.

## Attempts
Every row is nic_ac with no mismatch at the three corners, and nic_ac with 20 samples a corner where a mismatch column is filled. Each ran on a variant of scripts/make_mirror.py on top of commit 783ab1d. The diode and replica widths scale with the tail width in every row.

| Change | tt | ss_cold | ff_hot | Worst sample tt / ss_cold / ff_hot |
|---|---|---|---|---|
| None, L = 0.5 um, W = 330 um | 5.22 | 4.03 | 20.05 | 7.95 / 11.9 / 25.73 |
| L = 1.0 um, W = 660 um | 5.31 | 19.06 | 14.78 | |
| L = 0.8 um, W = 528 um | 3.38 | 14.99 | 14.07 | |
| L = 0.7 um, W = 462 um | 1.96 | 12.83 | 14.48 | 9.75 / 25.17 / 18.59 |
| L = 0.6 um, W = 396 um | 0.67 | 9.29 | 16.11 | |
| L = 0.6 um, W = 462 um, lower density | 0.90 | 11.31 | 15.09 | |
| L = 0.6 um, W = 340 um, higher density | 2.13 | 7.58 | 17.31 | |
| L = 0.65 um, W = 429 um | 0.85 | 11.26 | 15.11 | |
| L = 0.7 um, W = 400 um, higher density | 0.76 | 11.26 | 15.29 | |
| L = 0.5 um, W = 500 um, lower density | 0.61 | 10.93 | 15.36 | |
| L = 0.5 um, W = 660 um, half density | 4.76 | 18.72 | 14.03 | |
| L = 0.5 um, W = 250 um, higher density | 7.85 | 1.70 | 22.9 | |
| L = 0.6 um, replica resistor 4.5 um instead of 3.5 um, sp up by 16 mV | 0.56 | 8.91 | 15.51 | |
| L = 0.6 um, replica tail 7.2 um instead of 8.28 um, nearer its Vdsat | 0.59 | 9.07 | 15.64 | |
| L = 0.5 um, replica resistor 8.5 um, at ff_hot alone, sp up by 78 mV | | | 17.4 | |
| L = 0.5 um, follower bias diode 3.2 um wide and pb line 4 times wide | 3.50 | 3.31 | 16.8 | 5.48 / 7.69 / 19.98 |
| L = 0.5 um, pb line in 4 copies | 5.22 | 4.03 | 20.05 | 7.58 / 8.23 / 24.94 |
| L = 0.5 um, follower bias in 4 copies | 5.20 | 4.04 | 20.02 | 7.73 / 10.66 / 23.93 |
| L = 0.6 um, pb line and follower bias in 4 copies | 0.65 | 9.29 | 16.08 | 3.00 / 15.1 / 18.89 |
| L = 0.6 um, pb line, follower bias and gb replica in 4 copies | 0.65 | 9.29 | 16.08 | 2.65 / 13.06 / 18.16 |
| L = 0.65 um, W = 429 um, all three in 4 copies | 0.85 | 11.26 | 15.08 | 3.02 / 15.4 / 17.08 |
| L = 0.65 um, pb line and gb replica in 4 copies | 0.85 | 11.26 | 15.11 | 4.23 / 16.85 / 18.64 |
| L = 0.6 um, W = 390 um, gate diode 160 uA, all three in 4 copies | 0.38 | 9.51 | 15.63 | 2.30 / 12.8 / 17.38 |
| The same with the follower bias 10 % lower | 2.52 | 8.05 | 18.31 | |
| The same with the follower bias 5 % higher | 0.65 | 10.21 | 14.43 | 2.56 / 13.83 / 15.99 |

The replica resistor rows move sp for every unit and take headroom from M1, and they gained little, so they were not kept. The 3.2 um follower bias diode changed the diode current of every unit (0.92 to 0.33 mA at tt in the nic_ac operating point) through the narrow-width shift of its threshold, so copies of the 0.8 um diode replaced it.

nic_unit at tt and 450 mV judged the rows that passed. At L = 0.65 um the unit gave a tail current of 2.40 mA against 2.53 mA, a step of -158.6 fF and G on of -0.386 mS, which moves G on by 0.12 mS. At L = 0.6 um and W = 390 um with the gate diode at 100 uA, it gave 2.42 mA, -150.7 fF and -0.321 mS. A gate diode 4 % narrower brought the tail current back to 2.52 mA but gave G on of -0.372 mS, so the tail current was left at 2.42 mA. With the gate diode at 100 uA the switch-on step 62.5 ns after enable at ss_cold and 1.95 GHz read 107.3 fF against 52.4 fF before, so the gate diode went to 160 uA. That design gave G on of -0.314 mS at tt, -0.538 mS at ss_cold and 0.067 mS at ff_hot, 0.05 to 0.06 mS more negative than before. A follower bias 10 % lower made it worse (-0.483 mS at tt). A follower bias 5 % higher sends more of each tail past the diode and brought G on back within the former figures at every corner.

## Outcome
None of these variants is in the design. Moving M1 and M2 to L = 0.2 um (nic-step-corner-spread.md) met nic_flat at every corner with the 0.5 um tails: nic_ac gave 0.10 % at tt, 9.62 % at ss_cold and 12.52 % at ff_hot, and the worst of 20 mismatch samples 6.1, 17.9 and 19.98 % (commit 9fa99e8). The last row of the table, with 390 um tails at L = 0.6 um, a 160 uA gate diode, 4 copies of each shared bias device and a 52 uA follower sink, gave the widest mismatch margin on the L = 0.15 um core (worst 15.99 % at ff_hot). It raised the unit's step by 9 to 13 fF, which would take the tt step near the 70 MHz limit with the present core, and its diode current at ss_cold fell to 0.07 mA at 450 mV. The copies of the shared bias devices alone are the candidate to try first for more mismatch margin at ff_hot.

The copies were then tried alone on the L = 0.2 um core with the 0.5 um tails (pb line, gb replica with its buffer diode, and each unit's follower bias, 4 copies each, currents as before). nic_ac with 20 samples gave a worst sample of 15.54 % at ff_hot and 12.94 % at ss_cold, against 19.86 % and 17.9 % without them, and nic_unit at tt gave a step of -137.2 fF and G on of -0.508 mS against -136.6 fF and -0.504 mS. They are now in the design (scripts/make_mirror.py). They add about 0.4 mA that is always on.
