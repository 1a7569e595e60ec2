# The nic_ac bench switches bit 0 on at every code

## What failed
In the nic_ac run at ff_hot, the admittance files of codes 2 and 3 were identical, and so were those of 4 and 5, 6 and 7, and so on.

## Cause
The deck sets `alterparam b0 = $&c % 2`. alterparam takes the value of c and drops the rest of the line, so b0 equals the code and bit 0 is on at every code above 0. The other bits are computed with `let` first and are correct.

## Fix
Open. The deck should compute bit 0 with `let` as it does for the other bits. Until then, code k of nic_ac switches in the units of code k with bit 0 set, so its flatness figure covers 1, 3, 5 up to 15 units.
