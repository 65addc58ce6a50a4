Start-up at light load outlasted its help, and the clamp woke with the bias
===========================================================================

Failure
-------
In the full sign-off run of commit ba71c53 startup_settle was 22.1 and 23.4 us at ss_hot,
0.1 mA and 1 nF (at most 20 us), after enable and after the enable glitch. From about 7 to
18 us the output ran in a sawtooth between 1.13 and 1.19 V while stage 2's down path and the
PG clamp took turns (scratch rerun of the same deck with PG, V1 and the clamp's gate saved,
erramp extracted, not kept). The same run had the overshoot clamp's gate at 0.93 V from
0.1 us after enable: the shunt sank up to the current limit for several microseconds, and at
ss_cold the operating points of dcerr and dropout, which start from power-up, did not end.

Cause
-----
Two things. The start-up help (1 mA bleed on VOUT and extra bias in both stages) ramped away
in about 10 us at tt, while the soft start's RC tail was still rising, so the light-load loop
met the ramp's end alone. And when the bias starts, VBP dips to about 0.1 V for 0.1 us; the
clamp's input pairs, with both inputs still near 0 V and below their common-mode range, then
lifted X and G, and nothing pulled G down until the OTA's half unit did.

Fix
---
The help's ramp device Mt is 1/36 um instead of 1/12 um: the help now falls below 0.7 V about
29 us after RDY at ss_hot, 38 us at tt and 90 us at ss_cold (scratch runs). The bleed gives
its help node HELP to the clamp, where two switches hold G and X at VSS while it is high. In
the scratch runs of the startup deck the output then settles in 5.1 to 10.7 us at the four
corners, 0.1 and 5 mA, 0 and 1 nF, and the hung operating point at ss_cold ends in 32 s. The
clamp no longer holds the output to the ramp during start-up, so startup_ramp rose from at
most 78 mV to 117 to 132 mV with 1 nF (tt, ss_cold, ff_cold); it stays pending until the
linear soft start is built. The iq bench reads the supply current 55 to 60 us after enable,
after the help has ended at tt.
