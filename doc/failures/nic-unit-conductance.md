# The NIC unit's Re(Y) is too negative at 2.45 GHz

## What failed
A unit switched on must keep Re(Y) at or above about -0.3 mS at 0.45 and 0.6 V, 1.95 and 2.45 GHz, so that the seven units of the first search trial cannot hold the tank without the pair. The unit meets this at 1.95 GHz at tt (-0.26 mS at 0.45 V) but gives -1.08 mS at 2.45 GHz at tt, -1.45 mS at ss_cold and -0.41 mS at ff_hot (nic_unit bench).

## Cause
Two lags add up in the NIC loop. M1's source node sees 2Cn plus the tail's drain capacitance against M1's gm, a pole near 5 GHz, and the pfet followers have their pole near 10 to 11 GHz (0.6 mA each). The diode's 1/gm advances the phase by about 8 to 15 degrees and cannot cancel both, so the negative part of Re(Y) grows roughly with the square of frequency. The drain shunt adds a flat positive conductance, so it can set Re(Y) at one frequency only, and every 0.1 mS it adds costs about 4 fF of cancellation.

## Attempts
The runs were made at tt, 0.45 V, with scratch copies of the unit; the shunt here was an ideal resistor.

| Attempt | Change | Step at 1.95 GHz | G at 1.95 GHz | G at 2.45 GHz |
|---|---|---|---|---|
| 1 | First cut scaled to Cn 0.2 pF and 2.2 mA tails, no shunt, gb forced to 0.2 V | -98 fF | -1.81 mS | not run |
| 2 | As 1, tails 180 um at L = 0.3 um | -116 fF | -1.89 mS | not run |
| 3 | As 2, M3 at 24 um with a 1.2 mA bleed, 0.6 mA followers | -161 fF | -1.17 mS | -2.87 mS, and +7 fF at 0.6 V |
| 4 | As 3, 1 kohm drain shunt | -99 fF | +0.07 mS | -0.48 mS |
| 5 | M3 at 32 um, 200 fF across each follower, 1.5 kohm shunt, 0.4 mA followers | -93 fF | +0.01 mS | -0.37 mS |
| 6 | As 5, 1.2 kohm shunt, 0.6 mA followers | -86 fF | +0.10 mS | -0.27 mS |
| 7 | As 4 with M3 at 32 um, a 1.8 mA bleed and a 1.5 kohm shunt | -107 fF | +0.23 mS | -0.07 mS, -0.32 mS at 0.6 V, diode down to 0.5 mA DC |
| 8 | Design now: 330 um tails at L = 0.5 um, 1.3 mA bleed, 1.2 kohm res_high_po shunt | -136.5 fF | -0.26 mS | -1.08 mS |

Attempts 4 to 7 meet the conductance target near tt but leave -86 to -107 fF at tt and, with the same shunt, about -60 fF at ff_hot. The design keeps the step, which the binding step rows judge, and leaves this conductance open.

## Open
With these sizes the step and Re(Y) at 2.45 GHz cannot both be met at about 6 mA a unit. The first search trial at code 7 must therefore be checked on the assembled VCO (first_decision at every corner). The next things to try are a faster M1 source (more tail current, or a smaller tail drain), and a lower amplitude-loop level during trials at code 6 or more.

## In the assembled VCO
Once a unit settles within 40 ns of switch-on (see nic-switch-on-settling.md), the VCO shows this conductance directly. The committed band bench at tt, vtune 0.2 V, gives the results below. Swing is the largest differential voltage over each code's last 20 ns.

| Code | Frequency | Swing | Supply |
|---|---|---|---|
| 0 | 1.9941 GHz | 470 mV | 5.0 mA |
| 1 | 2.0637 GHz | 470 mV | 11.1 mA |
| 2 | 2.1399 GHz | 489 mV | 16.9 mA |
| 3 | 2.2157 GHz | 560 mV | 22.6 mA |
| 4 | 2.2021 GHz | 709 mV | 27.8 mA |
| 5 | 2.1415 GHz | 910 mV | 33.2 mA |
| 6 | 2.1126 GHz | 1021 mV | 38.7 mA |
| 7 | 2.0926 GHz | 1099 mV | 44.2 mA |

Codes 0 to 2 regulate at the loop's level. From code 3 on, the units' negative Re(Y) at 2.2 GHz and above exceeds what the loop can take back by lowering the pair's tail, and the swing runs away. A static code 7 deck at tt gives 2.157 GHz at 1.0 V with the pair's tail gate at 0.05 V. A lower loop level for trials at code 6 or more would not help, since a unit's Re(Y) at 2.45 GHz is -0.87 mS at 50 mV and -1.0 mS at 450 mV. Seven units give about -6 to -7 mS against a tank loss near 1.8 mS at 2.4 GHz, so each unit must keep Re(Y) above about -0.2 mS up to 2.5 GHz.

A 0.6 kohm shunt reaches that (-0.17 mS at 2.45 GHz, code 7 at 2.48 GHz and 0.52 V in the VCO), but it costs about 25 fF of cancellation and makes the two units of bit 1 oscillate against each other (see nic-shared-bit-oscillation.md). A flat shunt is therefore not the fix. The lag itself must shrink: a faster M1 source node (less tail drain capacitance, or more M1 gm per unit of Cn) or a phase advance that grows with frequency in the follower path.

## With the L = 0.2 um core
M1 and M2 moved to L = 0.2 um to narrow the step's spread over the corners (nic-step-corner-spread.md). The unit's Re(Y) at 450 mV is now -0.50 mS at 1.95 GHz and -1.67 mS at 2.45 GHz at tt (nic_unit bench, commit 9fa99e8), so the frequency at vtune 0.2 V rises only up to code 3 at tt and ss_cold and up to code 4 at ff_hot (clean-clone CI run of cdee7b3). The calibrated code and its neighbour lie well inside that range at every corner, and the first trial at code 7 still counts within 0.53 of its collapsed tank. This conductance stays the open limit of the unit.
