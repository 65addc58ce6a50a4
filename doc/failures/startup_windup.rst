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

A fourth set of tries, after the clamp was moved off RDY (note "Overload restarted the
soft start"), each run at ss_hot and ss_cold with 0.1 and 5 mA, 0 and 1 nF (startup
deck with sizes edited in its netlist, erramp extracted; scratch runs, not kept). The
probe shows where the lead comes from: PG needs about 2 us to slew from VIN to where
the pass device conducts, VOUT lags twice VREFF by up to 740 mV meanwhile, and V1 has
to travel some 0.55 V from its clamp back to its 5 mA level once VOUT has caught up.

=============================  =======================  ===========================
Change                         ramp_mv at 5 mA, 1 nF    startup_settle, 0.1 mA, 0 nF
=============================  =======================  ===========================
none (as drawn)                168 ss_hot, 156 ss_cold  13.5 us ss_cold
stage-1 help doubled (Mh1)     167 ss_hot, 155 ss_cold  12.5 us ss_cold
sink help doubled (Mh2)        116 ss_hot, 118 ss_cold  21.0 us ss_cold
sink help tripled (Mh2)        59 ss_hot, 107 ss_cold   25.9 us ss_cold
Css doubled (tau doubled)      57 ss_hot, 132 ss_cold   22.8 us ss_cold
Rss doubled (tau doubled)      73 ss_hot, 131 ss_cold   22.4 us ss_cold
=============================  =======================  ===========================

More help to the sink slews PG sooner, but while it runs it holds VOUT about 12 mV low at
light load, so settling waits for the help to end; a slower ramp also lengthens the
exponential's tail. None meets both rows, so the sizes stay as drawn and the row stays
pending. What the numbers point to is a clamp that follows the load (V1 held where Mi
carries a fraction of the adaptive sink's current rather than a fixed 0.12 uA), or a
linear soft-start ramp instead of the RC; neither is built.
