Bias core in moderate inversion
===============================

Failure
-------
The first bias draft used 1 um by 2 um core NMOS devices with a 16 um rhigh
resistor. The pair then ran in moderate inversion, where the beta
multiplier's current no longer follows UT/R. A block run on the schematic
gave 2.4 uA at tt instead of the 1 uA unit, and the unit current spread 3.7
times from ss_cold to ss_hot, which would have moved every gm and the
compensation with it.

Fix
---
The core pair is now wide enough for weak inversion (8 um and 32 um, both 2
um long, ratio 4), the resistor is 15 um of rhigh, and a separate 1 um by 2
um diode (Mn3) sets VBN for the unit current. The unit current is now about
0.93 to 1 uA at tt, 0.44 uA at ss_cold and 1.3 uA at ss_hot in block runs on
the schematic. The folders of these block runs were not kept.
