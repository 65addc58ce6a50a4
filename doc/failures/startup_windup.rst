Start-up ran ahead of the ramp
==============================

Failure
-------
With the start-up help in place (a 1 mA bleed on VOUT and about 5 and 18 uA added
to the stage-1 tail and the adaptive sink while the ramp runs), VOUT still ran
ahead of twice VREFF by 130 to 295 mV and overshot to 1.42 V at ss_hot and 0.1 mA,
late in the ramp (startup bench, schematic scratch runs, not kept). Less help to
the sink made it worse: 230 mV ahead and a 1.43 V peak.

Cause
-----
V1 starts at VSS, where the EN-low clamp holds it. Until stage 1 has lifted it by
some 0.6 V through Cm1, Mi is off and stage 2 can only pull PG down, so PG runs
ahead of the loop and VOUT follows it. The same wind-up happens after any deep dip,
because stage 1 drives V1 down while VOUT is low.

Fix
---
A lower clamp on V1 (Mcb, Mc1, Mc2, Mcl in stage 2) holds V1 where a copy of Mi
carries about 0.12 uA, so Mi never cuts off and the loop keeps control from the
first microsecond. The peak fell to 1.28 V at ss_hot and the settling stayed within
19 us at every corner. VOUT still runs 150 to 170 mV ahead of the ramp at 5 mA at
the slow corners, so the own row startup_ramp (at most 100 mV) is not met and is
listed as pending with its worst figure. Three attempts are recorded: the help as
first sized (up to 295 mV), the clamp added (worst 170 mV, at ss_hot and 5 mA), and
a smaller sink help with the clamp (worse, 230 mV at 0.1 mA).
