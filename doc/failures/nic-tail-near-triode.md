# A nearly saturated NIC tail inflated the cancellation at 100 MHz

## What failed
The switched cancellation at 100 MHz came out larger than Cn, which made the flatness figure look worse than the unit was.

## Cause
The source node sp sat near 0.38 V, so the tail was close to triode. A run with ideal followers showed the error.

## Fix
The gb replica was retrimmed to hold sp near 0.5 V at typical (0.48 V at ss_cold).
