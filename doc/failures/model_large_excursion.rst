The model ran away in the load profiles
=======================================

Failure
-------
In the first `make records` runs (commit ba45e85 and the working tree after it), the bursts
profile on the model reached 1.95 V and 0.41 V at ff_cold, and later runs of the same profile
went to millions of volts or stopped with a time step too small. The sleep profile stopped at
its wake edge at every corner.

Cause
-----
The model's pass current kept flowing with VOUT above VIN, and V1 and PG had only their small
output conductances to hold them, so after a large dip they could leave the rails. The stalls
came from the transient solver at the wake edge and during the millisecond of sleep.

Fix
---
The pass current falls to zero as VOUT reaches VIN, and each stage's current fades within about
0.1 V of its rail. Clamp diodes on V1 and PG were tried first and stalled the operating point,
and a smooth clamp of the load interpolation moved the light-load result at ss_cold (1.2 dB of
rejection against 37.1 dB), so both were dropped. The profile decks run with gear and a 5 ns
step limit. Every profile then ran through at all four corners (`make records`, commit 729bcfe).
