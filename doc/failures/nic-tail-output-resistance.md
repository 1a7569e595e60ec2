# Short NIC tails raised the 100 MHz cancellation at ff_hot

## What failed
With the tails at L = 0.3 um, nic_ac at ff_hot gave 27.3 % flatness. The cancellation of one unit was about 15 % larger at 100 MHz than at 600 MHz.

## Cause
The tail's output conductance at M1's source forms a pole with 2Cn near 100 to 300 MHz, so the 100 MHz point does not yet see Cn alone. A run with ideal tail current sources gave a flat cancellation.

## Fix
The tails went to L = 0.5 um (330 um wide for 2.6 mA). nic_ac with no mismatch now gives 5.2 % at tt, 3.5 % at ss_cold and 19.3 % at ff_hot. ff_hot keeps little margin for the mismatch run, which has not been run on this unit.
