Butterworth capacitors over the budget
======================================

Failure
-------
Sized by the Butterworth rule at the no-load floor, ss_hot, with CL = COUT + 1 nF
= 1.024 nF and gm1 = 7.37 uS (erramp's block bench, extracted), gm2 = 37.1 uS and
gm3 = 0.93 mS (loop bench operating point, no load, 1 nF), the compensation needs
Cm1 = 4 (gm1/gm3) CL = 32 pF and Cm2 = 2 (gm2/gm3) CL = 81 pF, 114 pF in all against
the 60 pF budget. The first sizing, with gm1 = 8.1 uS from the schematic, asked 116 pF.

Cause
-----
Stage 2's floor is about 2.6 uA, not the 0.7 uA that the budget assumed, because
the slew-rate enhancement diodes, the V1 clamp and the adaptive sink each add a
little current at the floor, and each of them earned its place in a failure note.

Fix
---
We draw Cm1 = 12 and Cm2 = 14 units of 30 um by 30 um (17.9 and 20.9 pF at the slow
corner, 38.8 pF in all) and judge the loop by the loop bench rather than the rule:
the margin is at least 55.0 deg at every load, corner and domain end, and the crossing
at the floor is 34 kHz at ss_cold (sign-off run of this revision, erramp extracted).
The Butterworth rule assumes no feedforward path
beside stage 2, while gmf2 cancels the right-half-plane zero and the sink that follows
the load raises gm2 with gm3, so the rule is a starting point here and not a bound.
