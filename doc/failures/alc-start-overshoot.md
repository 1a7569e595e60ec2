# The amplitude loop overshot at start-up

## What failed
The first loops started the VCO with a swing several times the regulated one, and at ss_cold the swing dipped below 90 % of its final value on the way back, so the start-up row was nearly missed there.

## Cause
Three things added up. The integrator was preset through a transmission gate from a capacitor charged to vdd, and the gate's turn-on overlapped the release of the tail pull-down, so the tail gate rose to about 0.78·vdd instead of the planned ratio. The replica node floated up while en was low, so at enable the error amplifier saw a large swing and drove the tail gate the wrong way before it settled. Then the amplifier slewed the gate down at about 20 mV/ns while the hold node of the detector lagged, so the swing undershot.

The same transmission gate also left a slow creep. At ss_cold the gate sits near 0.94 V on a 1.7 V supply, where neither of the switch's devices conducts well, so the preset capacitor hung on the tail gate through a large resistance and the swing drifted by about 2 % over 100 ns.

## Attempts
Each run is the plain deck of the tank, pair, loop, buffer, mirror and bench inductor at code 0, from enable.

| Attempt | Change | Result |
|---|---|---|
| 1 | 1 pF integrator preset through a transmission gate | tt, vtune 0.2 V: envelope peak 3.08 V, about 50 ns to settle |
| 2 | 0.2 pF fixed on the gate line, 20 uA amplifier sides | tt: peak 1.9 V. ss_cold, vtune 1.6 V: peak 1.27 V, dip to 311 mV, t90 50.1 ns |
| 3 | Detector hold node reset while en is low | ss_cold, vtune 1.6 V: peak 2.27 V, t90 48.8 ns, the replica still floating |
| 4 | Replica node reset too, weak preset switches | ss_cold, vtune 1.6 V: peak 0.75 V, t90 34.7 ns, but 2 % creep from the switch |
| 5 | Integrator between the gate line and a kick node that the enable buffer drives from vss to vdd (the design now) | t90 8.3 ns (tt), 23.4 ns (ss_cold, vtune 1.6 V), 6.9 ns (ff_hot), no creep |

## Fix
The integrator capacitor now sits between ptail and the kick node, which the enable buffer drives. While en is low the kick node and ptail are both at vss. At enable the kick node steps to vdd and lifts ptail by the capacitive ratio (about 0.55·vdd), and afterwards the capacitor is an ordinary integrator to a supply rail, with no switch in its path. The detector and replica nodes are both held at vss while en is low. With the faster, undegenerated amplifier the kick was raised to about 0.6·vdd (0.4 pF against 0.15 pF on ptail), which gave t90 of 22.8 ns at tt, vtune 0.2 V, and 13.4 ns at ss_cold, vtune 1.6 V.
