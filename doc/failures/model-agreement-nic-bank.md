# The model cannot agree with a bank whose code has no single frequency

## What failed
model_agreement compares the model's frequency with the whole VCO on transistors at vtune 0.9 V, at codes 0, 1, 3, 5 and 7, at tt. The model bench (`signoff sim signoff/vco.toml model --corner tt` on the circuit of 8f035f3) gave these figures.

| Code | Model (GHz) | Transistors (GHz) | Error |
|---|---|---|---|
| 0 | 1.7676 | 1.7892 | -1.21 % |
| 1 | 1.8064 | 1.8272 | -1.14 % |
| 3 | 1.8924 | 1.7838 | +6.09 % |
| 5 | 1.9912 | 2.0034 | -0.61 % |
| 7 | 2.1040 | 1.7017 | +23.65 % |

## Cause
Above code 1 the transistor frequency is not a function of the code. The same code 5 ran at 2.0034 GHz when the transistor run reached it from code 3, and at 1.7394 GHz in a scratch sweep that climbed through codes 0 to 7 at the same vtune (an ascending code sweep of band.sp at vtune 0.9 V, tt, on the same circuit). Code 7 ran at 1.7017 and 1.7277 GHz in the two runs, below code 1. The two units of each bit above bit 0 share their source nodes and latch against each other (nic-shared-bit-oscillation.md), and from code 2 on the units hold the tank while the loop has driven the pair's tail to its bottom. The small-signal bank, which every block deck sees, is linear: the whole VCO's .ac at code 0 to 7 steps by -121 to -125 fF a code.

## Attempts
Each attempt takes its parameters from block decks only, and none from the oscillator's frequencies.

| Attempt | Codes 0 and 1 | Worst code |
|---|---|---|
| 1. The whole VCO's .ac capacitance at each code (scratch deck of the top at codes 0 to 7), with the inductor and its loss | -0.1 and +0.2 % | +27.4 % at code 7, against the ascending sweep |
| 2. The block model with the varactor branch and the unit taken small-signal (model bench's block decks at tt, recomputed) | -0.15 and +0.09 % | +26.85 % at code 7 |
| 3. The block model with the unit's step at the loop's swing (0.948 of its small-signal step at tt) and the varactor's describing function at the swing, as the bench runs it | -1.21 and -1.14 % | +23.65 % at code 7 |

## Fix
None in the model. Attempt 3 is the model that the bench runs, and its figure stands on signoff/pending with the three attempts. The cure is the bank's: a tail pair for every unit, so that each code has one frequency in any order, which is the NIC bank work that follows. The five codes stay 0, 1, 3, 5 and 7, the range that a search visits at a corner that calibrates in 0 to 3.
