Load step undershoot and ringing
================================

Failure
-------
At tt with 1 nF the 0.2 to 5 mA step in 1 us undershot by 152 mV (limit 150 mV),
then rang to 1.42 V before the step had ended; at ss_hot the undershoot was 162 mV
(ldstep bench, schematic scratch runs, not kept).

Cause
-----
At 0.2 mA the loop crosses near 50 kHz, far too slow for a 1 us edge, so the pass
current has to come from the nonlinear paths. The stage-2 sink that follows the
load pulls PG down only after the pass current has started to rise, and with Mi
cut off by the dip that V1 takes through Cm1, nothing pulls PG back up until
stage 1 has lifted V1 again, which overshoots the pass current.

Fix
---
Two slew-rate enhancement paths in stage 2, each a 1 pF cmim from VOUT onto a
diode that idles at 0.1 uA: a fast fall turns Msr1 on into the adaptive sink, a
fast rise turns Msr2 on, which pulls p2 so that Mo lifts PG. Neither carries DC
beyond its idle current. With them (and the V1 clamp of the start-up note) the
undershoot is 86 mV at tt and 114 mV at ss_hot with 1 nF. The peak during the step
(step_peak_mv, printed by ldstep, not a row) is still 100 to 150 mV above the
settled level at the slow corners.
