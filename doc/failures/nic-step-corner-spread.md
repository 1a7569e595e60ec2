# The unit's step spread 1.7 to 1 over the corners

## What failed
With the input hold in place, the band bench (commit e1d6a7f, vtune 0.2 V, code 0 to 1) gave a step of 65.5 MHz at tt, 64.6 MHz at ss_cold and 40.2 MHz at ff_hot, against 40 to 70 MHz. The nic_unit bench gave -136.7, -147.1 and -86.1 fF at 450 mV and 1.95 GHz. A window of 40 to 70 MHz allows a spread of 1.75 to 1, and the unit used 1.71 of it, so ff_hot sat 0.2 MHz above its limit. nic_flat at ff_hot (20.05 %) missed for a related reason.

## Cause
M1 and M2 at L = 0.15 um have an output conductance of 1.85 mS against a gm of 15.6 mS at ff_hot, and 1.12 against 17.3 mS at ss_cold (operating point of one unit on, scratch deck). The drain-source conductance leaks the arm's current past Cn, so the NIC converts less of Cn where gds is highest. Swapping the corner's pieces one at a time at ff_hot (small signal, 1.95 GHz) moved the step from -88 fF to -123 fF with tt transistors at 85 C, to -100 fF with nominal res and cap, to -98 fF at 27 C, and to -83 fF at 1.8 V. The transistor corner dominates.

## Attempts
Small-signal runs are .ac at 1.95 and 2.45 GHz on one unit with the mirror, step and G on at ff_hot, tt and ss_cold. The 450 mV runs are 8 ns transients as in the nic_unit bench. All are scratch copies of the unit at commit e1d6a7f.

| Attempt | Change | Small signal, step at 1.95 GHz | 450 mV, step at 1.95 GHz | G on at 2.45 GHz, 450 mV |
|---|---|---|---|---|
| 0 | Unit at e1d6a7f | -88, -144, -187 fF | -86, -137, -147 fF | -0.40, -1.09, -1.43 mS |
| 1 | Followers at 1.2 mA (M7, M8 twice as wide) | -77, -121, -132 fF | not run | not run |
| 2 | As 1 with M1 and M5 at L = 0.2 um | -101, -111, -96 fF | -84, -70, -32 fF | -0.23, -0.52, -0.36 mS |
| 3 | M1, M2 and M5, M6 at L = 0.2 um | -129, -159, -175 fF | -116, -117, -82 fF | -0.86, -1.43, -1.41 mS |
| 4 | M1, M2 at L = 0.18 um | not run | -117, -154, -142 fF | -1.12, -1.70, -1.76 mS |
| 5 | M1, M2 at L = 0.2 um | not run | -115, -145, -131 fF | -1.20, -1.89, -1.99 mS |
| 6 | As 5 with Cn at 0.185 pF | not run | -108, -137, -125 fF | -1.05, -1.67, -1.79 mS |

The flat small-signal spread of attempt 2 was a headroom artefact: the follower's current source leaves saturation under swing at 1.2 mA, and the 450 mV step collapsed at tt and ss_cold. Longer followers (attempt 3) compress at ss_cold in the same way.

## Fix
M1 and M2 are now 64 um at L = 0.2 um (gds 0.71 mS at ff_hot) and Cn is 0.185 pF. The nic_unit bench gives -136.6, -125.4 and -108.2 fF (tt, ss_cold, ff_hot, 450 mV), a spread of 1.26 to 1, and nic_ac gives nic_flat 12.52 % at ff_hot with the worst of 20 mismatch samples at 19.98 %.

The cost is Re(Y): -0.50 mS at 1.95 GHz and -1.67 mS at 2.45 GHz at tt, against -0.27 and -1.09 mS before. Fewer units can then be on before the units alone hold the tank (nic-unit-conductance.md).

The band bench then gave these steps from code 0 to 1 at vtune 0.2 V: 63.6 MHz at tt, 50.5 MHz at ss_cold and 51.3 MHz at ff_hot. The ff_hot run is on commit 9fa99e8; the tt and ss_cold runs used the same unit with the earlier wire loads on sp and sn (6.48 and 1.75 fF instead of 8.64 and 1.61 fF). The frequency rises up to code 3 at tt and ss_cold and up to code 4 at ff_hot. With the L = 0.15 um core it rose up to code 4 at tt, code 3 at ss_cold and code 7 at ff_hot (commit e1d6a7f). The wave bench at ss_cold gave a start-up of 43.7 ns on the same unit.
