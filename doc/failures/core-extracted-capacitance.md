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

## Fix
Not done yet. Scaling the tank down until code 0 reaches 2.12 pF would leave a ratio near 1.22 at tt and below it at ff_hot, so the fixed part must shrink as well. That means varactor fingers with less gate fringe per farad, a tank plan that counts the extracted figures, and a shorter row of units (two rows about the buses halve the buses' length). Until then the benches of signoff/vco.toml simulate the schematics, and the core's row stays on signoff/pending.
