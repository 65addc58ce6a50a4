Error window wider than drawn
=============================

Failure
-------
The first cut of stage 2's error window had a 4 um by 1 um PMOS pair with a 4 bias unit tail.
In a 0.2 to 5 mA step with a 1 us edge at tt and 1 nF the down path barely woke (its
rectifier node reached 0.25 V) although FB had fallen 60 mV, the output dipped 120 mV and then
rose to 1.38 V (scratch runs on the schematic, 1.5 V, not kept).

Cause
-----
At 2 uA a side the narrow pair sits in moderate inversion, where a 1.5 to 1 current split
takes far more than nUT ln 1.5 of input. The window had grown to about 110 mV at VOUT.

Fix
---
A 32 um by 1 um pair (weak inversion) on a 6 bias unit tail and a 1.4 ratio in the
rectifiers. Measured on a stage-2 block run, each path passes 1 uA at 19 mV from balance at
FB at tt (38 mV at VOUT), 15 to 25 mV over the four corners, and 10 uA about 4 mV further on.
The same step then dips 64 mV and peaks at 1.26 V at tt (scratch, schematic).
