# Extracted core: too much capacitance at code 0

## What was seen
The drawn vco_core, extracted by signoff (capacitance only) and run in the core_c bench at tt, has 2.657 pF between lp and ln at code 0, vtune 0.2 V and 1.95 GHz. Its schematic with estimated wire loads has 2.096 pF, and the core's own row allows 2.12 pF, the most that keeps code 0 at 1.98 GHz at tt with the bench inductor. At 2.657 pF code 0 sits near 1.77 GHz. The small-signal ratio between vtune 1.6 V and 0.2 V falls from 1.313 to 1.243 (4.102 pF at 1.6 V).

| Netlist in the core_c bench at tt | C at vtune 0.2 V (pF) |
|---|---|
| Schematic with wire loads | 2.096 |
| vco_nic extracted by the project, the rest schematic | 2.159 |
| vco_nic, vco_pair, vco_tank and vco_mirror extracted, core wiring schematic | 2.456 |
| Whole core extracted, first drawing (12 um buses 4 um apart, 6 um ln crossings) | 2.792 |
| Whole core extracted, buses 6 um wide and 12 um apart, 2 um ln crossings | 2.657 |

The band bench on the whole extracted core (a scratch configuration of d93f491 that lists the drawn cells with the project's merged extraction of vco_core, run at tt) shows what this does to the oscillator. The frequency at vtune 0.2 V rises from 1.767 GHz at code 0 to 1.859 GHz at code 4 and falls above (1.739 GHz at code 7), so no code reaches 1.952 GHz and band_top misses at 1.859 GHz. At vtune 1.6 V code 4 gives 1.528 GHz, a ratio of 1.216. The same bench took 6 minutes there; nic_ac on that core at tt gave nic_flat 4.98 % with the units' Re(Y_k - Y_0) down to -17.75 mS at code 15.

## Cause
Most of the excess comes from the leaves, not from the core's wiring.
- The tank's varactor gate nodes (gp, gn) extract 0.43 pF to vtune and 0.49 pF to vdd a side, from the li and met1 strips beside the poly of 1,760 fingers a side. Against 0.12 pF of wire load in the schematic, this adds about 0.28 pF across the tank and cuts the tank's own ratio between its vtune ends from 1.88 to 1.72 (doc/failures/tank-gate-fringe.md).
- The core's buses, straps and crossings add 0.2 pF more. lp and ln each see about 0.27 pF to vss, and 76 fF directly between them.
- Magic counts met4 over met3 inside each MIM of the tank, about 0.65 pF from lp to gp a side, although the MIM's top plate lies between them. It sits across the coupling capacitors and moves the tank by only a few tens of fF, but it is a wrong figure in the extraction.

## Attempts
1. Buses 12 um wide and 4 um apart, ln crossings 6 um wide: 2.792 pF.
2. Buses 6 um wide and 12 um apart, ln crossings 2 um wide: 2.657 pF. The buses' resistance from the middle to the far unit rose from 1.07 to 2.13 ohm a side, which the units' small currents tolerate.

## Tank re-plan
The core outside the tank extracts to about 0.64 pF at tt at both vtune ends, so the tank itself may give at most about 1.48 pF at vtune 0.2 V, and for a small-signal ratio of 1.30 it must give at least 2.94 pF at 1.6 V, a ratio of 1.99 between its own ends. The first tank reached 1.72. Each variant below was drawn by layout/tank.py from scripts/make_tank.py and run through signoff's extraction in the tank_ac bench at tt (`signoff sim signoff/vco_tank.toml tank_ac --corner tt`). Every variant passed LVS. The core's figures are estimates (the tank's figures plus 0.64 pF) except where a whole-core run is named.

The varactor unit of the schematic is W=200 um in 40 fingers of 5 um unless the row says otherwise. Q is the kit model's Q of one such unit at vtune 0.2 V and 1.9 GHz, written as the schematic writes it (doc/failures/varactor-loss-by-finger-count.md). The fringe columns are the extracted capacitance from gp to vtune and to vdd.

| L (um) | Units a side | Cc area a side (um2) | Tank at 0.2 V (pF) | Tank at 1.6 V (pF) | Tank ratio | Unit Q at 0.2 V | Fringe to vtune, vdd (fF) | Core top, bottom (pF) | Core ratio |
|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 44 | 7,000 | 2.010 | 3.456 | 1.72 | 67 | 434, 491 | 2.657, 4.102 (run) | 1.243 |
| 0.15 | 24 | 15,000 | 1.458 | 2.957 | 2.03 | 67 | 239, 268 | 2.098, 3.597 | 1.309 |
| 0.20 | 24 | 7,000 | 1.327 | 2.788 | 2.10 | 61 | 269, 273 | 1.967, 3.428 | 1.320 |
| 0.20 | 28 | 7,000 | 1.495 | 3.056 | 2.04 | 61 | 313, 318 | 2.135, 3.696 | 1.316 |
| 0.20 | 24 | 10,000 | 1.421 | 3.154 | 2.22 | 61 | 269, 271 | 2.061, 3.794 | 1.357 |
| 0.25 | 24 | 7,000 | 1.411 | 3.117 | 2.21 | 53 | 303, 293 | 2.051, 3.757 (run) | 1.354 |
| 0.25 | 24, fingers of 10 um | 7,000 | 1.354 | 3.088 | 2.28 | 53 | 247, 153 | 1.994, 3.728 | 1.367 |
| 0.25 | 24 | 9,000 | 1.485 | 3.444 | 2.32 | 53 | 302, 294 | 2.125, 4.084 | 1.386 |
| 0.25 | 20 | 10,000 | 1.309 | 3.170 | 2.42 | 53 | 252, 246 | 1.949, 3.810 | 1.398 |
| 0.25 | 22 | 10,000 | 1.415 | 3.381 | 2.39 | 53 | 277, 270 | 2.055, 4.021 | 1.399 |
| 0.30 | 24 | 6,000 | 1.428 | 3.160 | 2.21 | 49 | 335, 332 | 2.068, 3.800 | 1.356 |
| 0.30 | 24 | 6,500 | 1.456 | 3.286 | 2.26 | 49 | 335, 332 | 2.096, 3.926 | 1.369 |
| 0.30 | 24 | 7,000 | 1.481 | 3.403 | 2.30 | 49 | 336, 331 | 2.121, 4.043 | 1.381 |
| 0.30 | 20 | 7,000 | 1.286 | 3.075 | 2.39 | 49 | 281, 277 | 1.926, 3.715 | 1.389 |
| 0.30 | 20, fingers of 10 um | 7,000 | 1.228 | 3.046 | 2.48 | 49 | 231, 144 | 1.868, 3.686 | 1.405 |
| 0.30 | 20 | 8,000 | 1.322 | 3.248 | 2.46 | 49 | 280, 278 | 1.962, 3.888 | 1.408 |
| 0.30 | 22 | 8,000 | 1.426 | 3.438 | 2.41 | 49 | 307, 305 | 2.063, 4.075 (run) | 1.405 |
| 0.30 | 20 | 10,000 | 1.377 | 3.524 | 2.56 | 49 | 280, 278 | 2.017, 4.164 | 1.437 |
| 0.35 | 20 | 7,000 | 1.336 | 3.317 | 2.48 | 46 | 306, 295 | 1.976, 3.957 | 1.415 |
| 0.35 | 20 | 8,000 | 1.374 | 3.518 | 2.56 | 46 | 304, 296 | 2.014, 4.158 | 1.437 |

What each lever does:
- **Channel length** is the strongest lever. The model's varactor gives 0.505 fF/um at vtune 0.2 V and 1.349 fF/um at 1.6 V at L = 0.15 um (ratio 2.67), and 0.602 and 2.450 fF/um at L = 0.3 um (ratio 4.07). The fringe per um of gate width rises only by about a third over the same step (0.105 to 0.139 fF/um to vtune and vdd together), so a side needs half the width for the same top capacitance and carries half the fringe. The unit's model Q at vtune 0.2 V falls from 67 to 49, and at 1.6 V from 691 to 327.
- **Coupling capacitance** raises the ratio because less of the varactor's swing is lost in series, at 2 fF/um2 of MIM. At L = 0.15 um no practical Cc reaches 1.30: 15,000 um2 a side (30 pF) gives 1.309 with no margin.
- **Units a side** set the level; each unit of W = 200 um at L = 0.3 um moves the core's top by about 50 fF.
- **Finger width** of 10 um instead of 5 um halves the gate's fringe to vdd, since half as many gate ends sit over the n-well, and gains about 0.015 in the core's ratio. It also raises the gate poly's resistance per finger fourfold, which neither the model nor the capacitance-only extraction sees (below), so the plan keeps 5 um.
- **Metal over the fingers** was not varied here. The strips already carry metal 1 over their middle 40 % only (doc/failures/tank-gate-fringe.md), and the fringe to vtune that is left scales with the gate width, which the longer gate already halves.

The gate poly's own resistance, 48.2 ohm/sq in the kit's extraction rules, limits the varactor's Q at vtune 1.6 V to about 12·L / (ω · 48.2 · Wf² · C'), with C' the capacitance per um of gate width and each gate fed from both ends. For fingers of 5 um this is about 93 at L = 0.15 um and 102 at L = 0.3 um, nearly the same, since the shorter path of a longer gate makes up for its larger capacitance. Fingers of 10 um would bring it down to about 25.

## Fix
The tank is now 22 varactor units a side of W=200 um, nf=40, L=0.3 um, behind 8,000 um2 of Cc a side (ten MIM squares of 28.28 um). The whole core, extracted by signoff (`signoff run signoff/vco_core.toml`), gives c_top 2.063 pF and c_bottom 4.075 pF at tt, a small-signal ratio of 1.405, and every cell passes DRC and LVS. The tank alone extracts to 1.395 to 1.464 pF at vtune 0.2 V and 3.273 to 3.592 pF at 1.6 V over the corners. Its row at vtune 0.2 V misses by 4 fF at ss_cold (1.464 pF against the schematic's 1.450 pF, limit 1.46 pF). The same extraction without Magic's metal 4 over metal 3 inside the MIMs gives 1.455 pF there, so the miss is that double count and not the tank.

Each side of the tank is narrower and taller than before (130 by 245 um for the whole tank). layout/tank.py fills rows of four, three or two varactors, whichever keeps a side within 86 um, so that the core's vdd route round the tank stays clear.

The schematic's wire loads in scripts/make_tank.py now hold the gate's fringe to vtune and vdd per um of gate width and per um2 of gate, fitted to the drawn tanks above, and the MIM bottom plates per um2. The schematic then gives 1.411 pF and 3.372 pF at tt against the extraction's 1.426 and 3.438 pF. The rest is Magic's metal 4 over metal 3 inside each MIM, about 0.75 pF from lp to gp a side, which the schematic leaves out.

The core outside the tank is unchanged. Its buses and the units' off capacitance still add about 0.64 pF on the extraction, against about 0.36 pF in the schematics. The benches of signoff/vco.toml simulate the schematics, so there the tank's realistic loads meet the other blocks' estimated ones, and the band sits higher than it will on the extracted core. The band bench on the schematics (`signoff sim signoff/vco.toml band --corner tt --samples 0`, then the same at ss_cold and ff_hot) gave the figures below, each with the first tank's figure from the CI run of cdee7b3 before it. Every run calibrated at code 0.

| Row, on the schematics | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| band_top (GHz) | at least 1.92 | 1.990, now 2.164 | 1.985, now 2.142 | 1.975, now 2.184 |
| band_bottom (GHz) | at most 1.72 | 1.512, now 1.486 | 1.479, now 1.455 | 1.550, now 1.523 |
| tuning_ratio | at least 1.22 | 1.316, now 1.456 | 1.342, now 1.472 | 1.274, now 1.434 |
| step_min and step_max, code 0 to 1 (MHz) | 40 to 70 | 63.9, now 75.3 | 51.8, now 56.2 | 51.4, now 66.2 |

step_max misses on the schematics at tt, because code 0 sits at about 1.77 pF there instead of 2.06 pF on the extracted core, and a fixed step of capacitance moves the frequency as C to the power −1.5. That scaling puts the step on the extracted core near 65 MHz, but it overstates the schematic's own change (82 MHz against the 75 MHz measured), so only a run on the extracted core settles it. At vtune 0.2 V the frequency now first falls at code 3 at every corner (2.300 to 2.217 GHz at tt), where the first tank first fell at code 4 (tt, ss_cold) or code 5 (ff_hot), and at ss_cold code 4 drops to 1.986 GHz. This is probably the collapse of doc/failures/alc-code-step-overshoot.md, reached at a lower code now that the band sits higher, which was not checked. At vtune 1.6 V the frequency rises at every code at tt and ss_cold, and at ff_hot it falls at codes 2 and 4 (1.547 to 1.517 GHz, 1.541 to 1.513 GHz), where the first tank fell at code 2 only. The schematics give the right band only once the benches simulate the extracted core, or once the core's schematic carries the 0.28 pF of bus and unit loads that the extraction finds.

Since dfdd49b the benches of signoff/vco.toml simulate the core's flat extraction. Its sign-off run gave code 0 at 2.009, 1.994 and 2.023 GHz (tt, ss_cold, ff_hot), tuning ratios of 1.413, 1.428 and 1.393, and steps of 45.2, 23.9 and 47.4 MHz, so the band rows hold and step_min misses at ss_cold. nic_flat_mismatch misses at ss_cold and ff_hot (worst 36.08 %). Both follow from the unit's behaviour on its extraction, not from the tank.

## Tank row at ss_cold
The tank of 22 units of L = 0.3 um behind 8,000 um2 of Cc missed tank_capacitance_low by 4 fF at ss_cold. Three variants were drawn by layout/tank.py and run through signoff's extraction (`signoff run signoff/vco_tank.toml`), each with DRC and LVS passing.

| Variant | Tank at 0.2 V, ss_cold (pF, at most 1.46) | Tank at 1.6 V, ff_hot (pF, at least 3.19) |
|---|---|---|
| L = 0.3 um, 22 units of W = 200 um, 8,000 um2 (before) | 1.464 | 3.273 |
| The same with 7,400 um2 of Cc | 1.443 | 3.161 |
| L = 0.32 um, 22 units of W = 190 um in 38 fingers, 8,000 um2 | 1.430 | 3.282 |
| L = 0.33 um, 22 units of W = 180 um in 36 fingers, 8,000 um2 | 1.380 | 3.232 |

A smaller Cc trades the top capacitance for the bottom one, since the varactor's large end loses more in series. A longer gate of the same area keeps the capacitance at vtune 1.6 V and lowers that at 0.2 V, because the overlap and the fringe scale with the width. The tank is now 22 units a side of W = 190 um in 38 fingers of 5 um at L = 0.32 um, which meets both rows with 2 % and 2.9 % to spare. The core's row core_capacitance_top went from 2.063 to 2.003 pF at tt, with the narrower pair (doc/failures/pair-finger-coupling.md) in the same run.
