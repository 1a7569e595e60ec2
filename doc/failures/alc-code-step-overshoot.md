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
Still open. A faster loop loses its phase margin against the envelope and detector poles, so the overshoot must be taken out of the step itself. Either the units switch on over 20 to 30 ns (a slower ramp of their tail gates in vco_mirror), which the loop can follow, or vco_cal lowers the loop's level before a trial at code 6 or more, as the plan allows. The rebalanced units, with Re(Y) nulled, are expected to remove the ss_cold lock-up.
