# The wave deck and its post script picked different codes

## What failed
At ff_hot the wave deck started codes 2 to 4, while the post script's calibration rule asked for codes 1 to 3, and the bench gave no figure.

## Cause
The deck measured each code over 20 cycles with ngspice's meas, and the post script over every whole cycle of the same 20 ns. Code 1 lay within the difference of the two estimates from 1.952 GHz.

## Fix
The deck now prints the frequency that each of its choices used, and the post script applies the calibration rule to those printed frequencies. It still measures the sweep itself and fails when the two differ by more than 0.5 %.
