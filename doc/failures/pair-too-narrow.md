# The cross-coupled pair at W = 20 um did not start

## What failed
With M1 and M2 at W = 20 um and a 3.5 mA tail, the tank did not oscillate.

## Cause
At that width the pair needed a gate-source voltage of 1.08 V for half the tail current, and its gm fell short of the tank loss.

## Fix
M1 and M2 were widened to W = 100 um (nf = 20), which gives about -10 mS differential and a start-up to 90 % swing in 22 ns at vtune 1.6 V. W = 60 um started, but took 44 ns.
