Loop unstable with the domain's own capacitance
===============================================

Failure
-------
The loop was sized for about 34 pF on VOUT (COUT and the 10 pF that the
benches put there). A domain that draws 5 mA at a 10 MHz clock switches
about 417 pF every cycle, and with that load the row stability_domain
fails: the phase margin is -75 deg at ff_cold with no load (schematic, run
full3 of the sign-off), and 8 of its 12 points are below 45 deg. At tt with
no load the margin is 55.8 deg at 40 pF, 50.7 deg at 50 pF and 38.9 deg at
60 pF of domain capacitance (loop bench, schematic, run cdom_tt).

Cause
-----
The loop stays stable only while its crossing, β·gm1/Cm1, is below the
output pole gm3/CL. A larger CL pulls the output pole down through the
crossing, and most at light load, where gm3 is smallest.

Fix
---
The domain is now stated as 0 to 1 nF and the compensation is sized for 1 nF.
To get the speed back at full load, both gain stages take a share of their bias
from replicas of the pass device (1:200 into stage 1's tail, 1:333 into a limited
sink of stage 2), so the crossing rises from about 24 kHz with no load to 320 to
600 kHz at 5 mA. The own row stability_domain was removed, because the locked rows
phase_margin and stability_noload now run at 0 and 1 nF.
