# The start-up runs ended before the swing settled at ss_cold

## What failed
At ss_cold the wave bench gave no figure, because the envelope at code 1 and vtune 0.2 V was still below 90 % of its final value in the last ten cycles of a 70 ns run.

## Cause
The runs from enable were 70 ns long, which left too few settled cycles when start-up took about 50 ns.

## Fix
The runs from enable are 100 ns long. A swing that still grows in its last ten cycles stays an error, never a figure.
