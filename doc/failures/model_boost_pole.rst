The model's load step was too fast
==================================

Failure
-------
With the dynamic boost taken as a pure derivative, the model's undershoot at tt and 1 nF was
58 mV against 91 mV on the ldstep bench, 36% low. With no boost at all it was 95 mV. These are
scratch runs of the model's load-step deck on tt block runs, on the working tree before commit
95ab181; that model was never committed.

Cause
-----
The boost couples a fall of VOUT through Cc1 and Cc2 into the adaptive sink's mirror and into
stage 2's mirror. Those nodes carry a few microamperes, so the boost has a pole near 0.6 us at
tt. At 10 kHz, where the block runs measure it, that pole is invisible. In a step with a 1 us
edge the boost acts late and much less.

Fix
---
The boost is j w cboost/(1 + j w tauboost), with tauboost from its phase at 100 kHz, where PG
and VOUT are driven a second time. The model's undershoot became 83.4 mV against 91.1 mV at tt,
and within 8 to 20% of the transistors' at every corner (commit 95ab181).
