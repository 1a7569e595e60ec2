# The chip bench could not write its data

## What failed
ngspice stopped the chip bench with "Option 'singlescale' not possible" when it wrote its waveform file.

## Cause
A control vector named busy took the name of the d_cosim output node busy, and the event node, sampled at other times, has another length than the analog vectors.

## Fix
The vectors that carry the logic levels have names of their own (busy_level, err_level, count_6 to count_0).
