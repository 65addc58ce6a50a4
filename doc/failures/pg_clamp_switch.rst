PG clamp lost to stage 2's mirror
=================================

Failure
-------
In the first PG clamp the comparator pulled p2, the gate of stage 2's output mirror, to VIN
through a 2 um switch. After a 5 to 0.1 mA fall in 10 ns (tt, 1.5 V, 1 nF) PG still ran to
1.38 V, 0.38 V above PGMAX, and the pass device switched off for about 2 us (scratch run,
schematic, not kept).

Cause
-----
Cm1 lifts V1 with the output, and at about 0.95 V Mi sinks tens of uA from p2. The 2 um switch
could not hold p2 near VIN against it, so Mo kept sourcing into PG.

Fix
---
A 10 um switch on p2 and a 4 um one on the up path's gate. PG now stops within 90 mV of PGMAX
and chatters a few mV about it while the loop still asks for less current.
