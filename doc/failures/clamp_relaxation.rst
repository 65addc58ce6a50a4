Overshoot clamp in a relaxation with its release comparator
===========================================================

Failure
-------
The clamp loop bench holds the clamp conducting by pushing current into VOUT. In a
transient from power-up with 0.1 mA pushed (ss_cold, 1.5 V, no domain), the start-up's rise
through the clamp's threshold fired the push comparator, and the output then never settled:
it swung from 1.08 to 1.38 V at about 4 MHz, with the shunt's gate G going from 0 to 0.78 V
every cycle (scratch transient of the clamploop deck, erramp extracted, not kept; in it the
release device was 1/0.45 um instead of 0.5/1 um, a variant of the second cut then being
tried). The same
deck's operating point through ngspice's transient fallback did not end within five minutes.
In the full sign-off run of commit 3b92f9a eleven of the sixteen clamploop runs had timed out.

Cause
-----
The second cut had three drivers on G: the linear OTA, a push comparator 8 mV above the
threshold, and a release comparator 8 mV below it that pulled G down. While the clamp has to
hold a steady current the two comparators hand G back and forth: the push lifts G until the
shunt sinks far more than is pushed, the output falls out of the regulator's window, the
release pulls G down, stage 2's down path turns the pass device on, and the output rises
through the threshold again.

Fix
---
The release comparator is gone. G comes down through the OTA's sink and through Cc as VOUT
falls, and the OTA alone holds G while the clamp conducts. Its loop then has 58.6 to 81.6
degrees at 0.1 and 5 mA with 1 nF at the four corners (scratch runs of the clamploop deck);
the sign-off figures are in the README. The dip after a 10 ns sleep grew from 65 to 90 mV
to 120 to 146 mV (wake bench, `signoff sim signoff/icereg.toml wake --corner
tt,ss_hot,ss_cold,ff_cold`, erramp extracted), inside the sleep_dip row's 150 mV.
