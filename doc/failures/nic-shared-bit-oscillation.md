# Two units on one bit oscillated with a 0.6 kohm drain shunt

## What failed
A 0.6 kohm drain shunt (res_high_po W = 1.41 um, L = 2 um) brought a unit's Re(Y) at 2.45 GHz to about -0.17 mS, and code 7 then regulated at tt (2.48 GHz, 0.52 V, pair tail gate 0.75 V). But at code 2 the VCO ran at 2.008 GHz, below code 1 (2.045 GHz), and the sensed unit xnic1 gave -8 fF and +0.54 mS.

## Cause
The two units of bit 1 oscillated against each other near 0.3 GHz, with 0.36 V at each drain. Their shared source nodes carry only the second harmonic of it, and the tank sees none, so the mode is antisymmetric between the units. In that mode the shared sources sit still, so Cn no longer degenerates M1 and the unit's core acts as a latch whose only limit is the AC coupling of the followers. The 0.3 GHz follows the 10 kohm bias resistors: with 100 kohm and the same shunt the oscillation ran below about 50 MHz. A single unit on bit 0 shows no such mode, since it has no partner.

| Static code 2 deck at tt, vtune 0.2 V, 90 ns | Shunt | Bias resistors | Frequency | xnic1 at 75 to 90 ns |
|---|---|---|---|---|
| Trial | 1.2 kohm | 10 kohm | 2.147 GHz | -125 fF, -0.22 mS, clean |
| Trial at ss_cold | 1.2 kohm | 10 kohm | 1.954 GHz | +50 fF, +0.82 mS, mode near 0.13 GHz |
| Trial | 0.6 kohm | 10 kohm | 2.008 GHz | -8 fF, +0.54 mS, 0.3 GHz mode |
| Trial | 0.6 kohm | 100 kohm | 1.978 GHz | +24 fF, +0.73 mS, mode below 50 MHz |

## Fix
The shunt went back to 1.2 kohm and the bias resistors to 100 kohm. With 10 kohm the mode also appeared at ss_cold with the 1.2 kohm shunt, and code 2 fell below code 1 at ff_hot in the static deck (2.011 against 2.023 GHz), so the mode is a hazard of any unit that shares its source nodes with another, and the one-unit bench cannot show it. Check codes 2, 4 and 8 on the assembled VCO after every change to the unit.

## Open
The bleeds of 8 fingers (nic-step-headroom-ss-cold.md) leave each diode near 0.9 mA, and with its larger 1/gm the mode is back at code 2. The sign-off run of fecaebd gave at vtune 0.2 V 2.062 GHz at code 1 and 1.957 GHz at code 2 at tt, and 2.067 and 1.999 GHz at ff_hot. A scratch copy of the flat extraction of d3ff47b in which every unit had its own tail pair, with the wiring of each bit's tail nets shared out among its units, gave 2.024, 2.067 and 2.113 GHz for codes 0 to 2 at ff_hot, where the unedited copy fell at code 2. Separate tails remove the mode, since Cn then degenerates M1 in it too. They are not drawn yet.
