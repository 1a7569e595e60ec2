# The swing overshoots after the step to code 7

## What failed
When the code steps from 0 to 7 at vtune 0.2 V, the swing envelope rises well above its settled value before the loop brings the tail down. The row allows 15 %. At ss_cold the seven first-cut NIC units hold the tank near 0.65 V with the pair's tail off, so the loop runs out of range and the swing never settles.

## Cause
The seven units switch on within about 5 ns of the code edge. The tank resistance rises about 1.46 times with the frequency, and the first-cut units add negative conductance at that swing, so the swing at a fixed tail jumps by about half. The loop's crossover is near 30 MHz, limited by the envelope and detector poles (the start-up rings at about 55 MHz), so its time constant of about 8 ns cannot follow a 5 ns jump. At ss_cold the units' own negative conductance is larger than the tank loss at 0.65 V, which is the case of item 4 of the plan's revision 2: the tail reaches 0.12 V and has no current left to remove.

## Attempts
Each run is the alc bench (whole circuit, first-cut NIC units, step at 120 ns).

| Attempt | Loop | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | Degenerated pair (gm about 90 uS), 1.2 pF on ptail | overshoot 68 %, settles in 83 ns to 420 mV | not run | not run |
| 2 | Undegenerated pair, 0.85 pF on ptail (the design now) | overshoot 44.3 %, settles in 55.6 ns to 458 mV | tail driven to 0.15 V, swing held at 653 mV by the units, not settled (57.8 % above the swing before the step) | overshoot 27.9 %, settles in 28.5 ns to 495 mV |

The tt figures of attempt 2 come from `signoff sim signoff/vco.toml alc --corner tt --samples 0`, the others from plain copies of the same deck with the designer headers. The vtune step from 0.2 to 1.6 V at code 0 in the same runs settles in 24.3 ns (tt), 29.8 ns (ss_cold) and 18.5 ns (ff_hot), with at most 1.2 % of overshoot, so the loop itself is stable at both ends of its gain.

## Fix
The units now hold the tank at code 7 without the pair, so the loop has a second actuator (see The damper below). The overshoot itself stays open.

## The damper

### What failed
Once the units switch on, they alone hold the tank from code 3 or 4 on. At code 7 the loop drove ptail to about 0.04 V and the swing still ran to 1 to 1.2 V, so the code step missed its rows at ff_hot and its settling at ss_cold (README, clean-clone run of f494cad).

### Design
vco_alc now has a second actuator, a pfet damper of two 64 um halves across lp and ln. Its gate sits at vdd until ptail falls below a threshold near the pair's tail cut-off. Below it, a pfet pair compares ptail with the threshold and pulls the damper gate down through 5 kohm, so the one integrator on ptail drives the pair first and the damper after it. The swing at code 7 therefore settles at the loop's own level and needs no second level. A second path adds up to 80 uA of pull-down once an nfet copy of the pair's tail carries less than 5 uA, which only happens at ss_cold.

The damper is far larger than the 6 mS that the plan named. Seven units switched on give more negative conductance than the unit bench's -1 mS each, and at ss_cold the gate reaches only about 0.36 V. Its off capacitance lowers the code 0 frequency at vtune 0.2 V by 14 MHz at ff_hot, from 1.9791 GHz (alc bench, ff_hot, 783ab1d) to 1.9652 GHz (alc bench, ff_hot, 2f651e3), both over 100 to 120 ns. That is about 0.7 %, or roughly 60 fF per side, and the tuning ratio at ff_hot should fall by about 0.003 from 1.276.

### Attempts
Each run is a copy of the alc bench's code step (0 to 7 at vtune 0.2 V, step at 120 ns, 220 ns long) with the designer headers and the attempt's vco_alc on 783ab1d. Swing is the envelope over the last 5 ns. Settle is the bench's own figure, and "not settled" means 100 ns or more. Every attempt overshoots by 57 to 140 %, for the reason given under Open.

| Attempt | Damper and driver | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | Second error amplifier, peak against a second replica 10 % up, current-mirror output, 0.2 pF on the gate, 24 um damper | gate at 1.06 V at code 0, code 7 at 802 mV with the gate at 0.12 V | not run | not settled |
| 2 | As 1, weak-inversion pair, 4x mirror against 80 uA, 48 um | damper on after start-up at code 0, code 7 at 610 mV | not run | relaxation, swing from 48 mV to 1 V |
| 3 | Split range, a pfet pair on ptail against a diode threshold, 4x mirror, 20 kohm, 48 um | 664 mV, gate at its floor of 0.41 V | 821 mV, floor 0.36 V | not run |
| 4 | As 3, 8x mirror, 10 kohm, 96 um | 505 mV, drifting (472.7 mV and 2.52 GHz by 300 ns) | 626 mV, floor 0.40 V | 49.7 ns, 490.4 mV |
| 5 | As 4, 20 kohm | 78.2 ns, rings | 68.8 ns, 480 mV | not run |
| 6 | 16x mirror, 10 kohm, threshold 30 mV higher | 76.0 ns | 73.3 ns | not run |
| 7 | As 6, 30 fF from the peak node into the mirror | 74.2 ns | 82.2 ns | not run |
| 8 | As 6, 128 um | not run | 82.5 ns | relaxation, swing falls to 0 |
| 9 | As 4, 15 kohm, 128 um | not run | 61.5 ns, 483 mV | oscillation growing after 170 ns |
| 10 | As 9, 16 um pair, 10 kohm | not run | 528 mV, not settled | oscillation after 200 ns |
| 11 | As 4, 128 um, 2 um mirror input | not run | 636 mV, floor 0.49 V | 54.4 ns, 491.8 mV |
| 12 | Degenerated nfet copy of the tail against 20 uA | not run | 547 mV, not settled | relaxation |
| 13 | As 11, threshold at 0.85 of the diode | not run | 636 mV, floor 0.49 V | not settled, 483 mV |
| 14 | As 11, 16x mirror, 7.5 kohm | not run | 63.3 ns, 483 mV | oscillation |
| 15 | As 14, 100 fF from the peak node into the mirror | not run | 507 mV, not settled | relaxation |
| 16 | As 11, 8 um pair | not run | 623 mV, floor 0.48 V | not settled, 492 mV |
| 17 | As 11, 12x mirror | not run | 66.8 ns, 483 mV | relaxation |
| 18 | As 17, threshold diode in weak inversion | not run | 72.8 ns | relaxation |
| 19 | As 17, 96 um | not run | 72.5 ns, 488 mV | oscillation |
| 20 | 16 um pair on a 40 uA tail, 8x mirror, 6.2 kohm | not run | 44.5 ns, 489 mV | ripple of 5 %, growing |
| 21 | As 20, 5 kohm, threshold at 0.93 of the diode | not run | 642 mV, floor 0.50 V | 62.1 ns, 491 mV |
| 22 | As 21, wide bias for the driver's tail | not run | 632 mV, floor 0.49 V | 52.5 ns, 491 mV |
| 23 | As 22, 10x mirror | not run | 58.0 ns, 475.2 mV | oscillation |
| 24 | As 23, 112 um | not run | 47.8 ns, 480 mV | oscillation |
| 25 | As 24, 9x mirror | not run | 544 mV, not settled | ripple, not settled |
| 26 | As 22, deep-drive path with a 2 um nfet at L = 0.25 um, 10 uA | not run | 59.4 ns, 476 mV | relaxation |
| 27 | As 26, 8 um nfet | not run | 59.9 ns, 476 mV | relaxation |
| 28 | As 26, 32 um nfet, 5 uA, 16x mirror | ripple of 5 %, not settled | 69.1 ns, 476.5 mV | 54.5 ns, 489.6 mV |
| 29 | As 28, 8x mirror | not run | 75.0 ns | not run |
| 30 | As 28, the nfet at L = 0.15 um (the design now) | 78.3 ns, 502.2 mV | 69.2 ns, 476.4 mV | see Result |

A triode damper does not limit the amplitude, so the loop through it has no stable pole of its own and its gain window is narrow. More driver gain than attempt 22 oscillates at ff_hot, and less leaves the gate short of the swing that ss_cold needs. The deep-drive path of attempts 26 to 30 adds gain only where ptail falls below the nfet threshold, which happens at ss_cold alone.

### Result
These figures are from `signoff sim signoff/vco.toml alc --corner C --samples 0` on commit 2f651e3. The damper gate and its drive are the mean gate voltage and the largest source-gate voltage over the 20 ns before the step (code 0) and the last 20 ns of the run (code 7).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| alc_settle_code | 78.28 ns | 69.18 ns | 54.08 ns |
| alc_overshoot_code | 87.15 % | 121.6 % | 74.51 % |
| alc_settle_tune | 24.0 ns | 28.93 ns | 18.9 ns |
| alc_overshoot_tune | 0.26 % | 1.19 % | 0.04 % |
| Swing at code 0, code 7 | 469.0, 441.7 mV | 444.5, 402.0 mV | 498.3, 487.9 mV |
| Damper gate at code 0 | 1.772 V | 1.700 V | 1.835 V |
| Damper drive at code 0 | 0.255 V | 0.219 V | 0.287 V |
| Damper gate at code 7 | 0.715 V | 0.399 V | 1.381 V |

The swing row is the fundamental. At code 7 it reads 6 to 10 % below code 0 at tt and ss_cold, while the envelope reads 6 to 7 % above (502.2 against 470.6 mV at tt, 476.4 against 447.9 mV at ss_cold, scratch copies of attempt 30), since the frequency still moves within the last 20 ns there.

At code 0 the damper's largest source-gate voltage stays below the voltage at which a 10 um damper finger conducts 1 % of its full conductance, which a DC sweep of the kit's pfet at L = 0.15 um puts near 0.65 V (tt), 0.90 V (ss_cold) and 0.45 V (ff_hot). The margins are therefore about 0.40, 0.68 and 0.16 V. The vtune step at code 0 leaves the damper off as well.

The wave bench at ss_cold (`signoff sim signoff/vco.toml wave --corner ss_cold --samples 0`) gives a swing of 428.7 mV, hd3 of -38.6 dBc and start-up in 86.3 ns on 3aa812a, which has the circuit of 2f651e3, against 432.7 mV, -38.69 dBc and 85.96 ns on 783ab1d. The swing row thus moves by 0.9 % and stays met.

A 520 ns copy of the code step at ff_hot settles at an envelope of 499.8 mV against 498.9 mV at code 0, at 2.2821 GHz, steady within 0.1 MHz from 240 ns on. A 520 ns run of attempt 4 at tt settled at 472.7 mV and 2.52 GHz after about 300 ns, since the units' frequency keeps rising for about 150 ns after the step.

### Open
The overshoot row is not met at any corner, and the settle row is met only at ff_hot. The overshoot is the units' switch-on transient. About 8 ns after the code edge the swing grows to 0.90 V at tt (after a dip to 0.1 V), 1.02 V at ss_cold and 0.84 V at ff_hot within 2 to 5 ns, before ptail has moved. No loop that senses the peak can act within 2 ns, and the damper cannot be on beforehand without loading code 0. A slower switch-on of the unit tails in vco_mirror is the likely fix. At tt the settling is set by the units' frequency, which rises from 1.83 to 2.34 GHz in the 100 ns after the step and moves the detector's reading with it. At ss_cold it is set by the undershoot to about 370 mV after the damper first engages, about 40 ns after the step.

### Damper taken out again
The damper went into the design with the units' input hold and the L = 0.2 um core (commit 514ea3a). The alc bench then held code 7 at 473, 429 and 496 mV (tt, ss_cold, ff_hot) and settled the code step in 38.2 ns at tt, but took 67.9 and 99.8 ns at ss_cold and ff_hot, with overshoots of 135, 151 and 113 %. In the clean-clone CI run of commit 4044587 the chip bench at ff_hot then failed first_decision: during the first trial at code 7 the swing crept from 0.56 V to 0.88 V between 250 and 450 ns, the tank's zero crossings read 2.28 to 2.35 GHz from one 25 ns window to the next, and the divider counted 79 edges against 72.5 from the tank's mean frequency. Without the damper the same trial counts within 0.45 of the tank (chip bench at ff_hot on commit 9fa99e8), so the damper was removed and the code-step rows stay open. The units' negative conductance at code 7 is now about 1.5 times that of the core the damper was sized on (nic-step-corner-spread.md), which leaves its narrow gain window at ff_hot.
