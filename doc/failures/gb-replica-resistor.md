# The first gb replica set gb at 0.19 V

## What failed
The first nic_ac run gave gb = 0.19 V and a flatness of 58 %.

## Cause
The replica's tail resistor was sized without the sheet and head resistance of res_high_po, so it was 7 kohm instead of about 23 kohm.

## Fix
The resistor was lengthened from 7.3 to 35 um, which trims gb to about 0.5 V at typical.
