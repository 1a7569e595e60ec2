# M1 runs out of headroom at ss_cold

## What failed
At ss_cold the unit's cancellation falls from -187 fF at 50 mV to -148 fF at 0.45 V and -110 fF at 0.6 V (1.95 GHz, step on minus off).

## Cause
The arm stacks the diode's gate-source drop, M1 and its tail under vdd. At ss_cold the diode needs about 0.95 V at 1.7 V, which leaves about 0.75 V for M1 and its tail. M1's drain-source voltage swings by (1 + A)·V/2 and the tail's by A·V/2, with A about 0.7. The smallest drain-source voltages from the nic_unit bench are these.

| Corner | M1 at 0.45 V | Tail at 0.45 V | M1 at 0.6 V | Tail at 0.6 V |
|---|---|---|---|---|
| tt | 0.254 V | 0.174 V | 0.170 V | 0.144 V |
| ss_cold | 0.135 V | 0.166 V | 0.095 V | 0.134 V |
| ff_hot | 0.436 V | 0.213 V | 0.335 V | 0.182 V |

These are at 1.95 GHz. At 2.45 GHz they are 10 to 30 mV lower.

## Fix
Partial. The gb replica now sets M1's source from a tail replica that sits just below its Vdsat plus a resistor for the tail's share of the swing, which puts M1's source at 0.31 V at tt and ss_cold and 0.32 V at ff_hot. A 1.3 mA bleed beside the diode lowers its drop by about 0.1 V. M1 still enters triode at the trough at ss_cold above about 0.4 V. Lowering M1's source further at ss_cold gave more cancellation but a more negative Re(Y) in the gb sweeps, so it was not done.
