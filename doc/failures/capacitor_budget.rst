Butterworth capacitors over the budget
======================================

Failure
-------
Sized by the Butterworth rule at the no-load floor, ss_hot, with CL = COUT + 1 nF
= 1.024 nF and the simulated gm1 = 8.1 uS, gm2 = 36.8 uS and gm3 = 0.93 mS, the
compensation needs Cm1 = 4 (gm1/gm3) CL = 35 pF and Cm2 = 2 (gm2/gm3) CL = 81 pF,
116 pF in all against the 60 pF budget (loop bench operating point, schematic).

Cause
-----
Stage 2's floor is about 2.6 uA, not the 0.7 uA that the budget assumed, because
the slew-rate enhancement diodes, the V1 clamp and the adaptive sink each add a
little current at the floor, and each of them earned its place in a failure note.

Fix
---
We draw Cm1 = 15 and Cm2 = 14 units of 30 um by 30 um (22.4 and 20.9 pF at the slow
corner, 43 pF in all) and judge the loop by the loop bench rather than the rule:
the margin is at least 59 deg at every load, corner and domain end, and the crossing
at the floor is 24 kHz at ss_cold. The Butterworth rule assumes no feedforward path
beside stage 2, while gmf2 cancels the right-half-plane zero and the sink that follows
the load raises gm2 with gm3, so the rule is a starting point here and not a bound.
