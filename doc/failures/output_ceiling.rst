Output ceiling after fast releases
==================================

Failure
-------
The own rows wake_vout_max (highest output in the wake bench's 10 ns cases, 1 nF) and
overload_peak (highest output after an overload release) are held to 1.32 V, the
specification's ceiling for the domain. Three recorded attempts have not held them at every
corner:

1. The clamp's second cut (release comparator, push capped at 30 bias units, 500 um shunt),
   full sign-off run of commit 3b92f9a: wake_vout_max 1.316 to 1.358 V, 6 of 8 cases over
   (worst ss_hot, 1.8 V); overload_peak 1.309 to 1.352 V, 3 of 4 corners over.
2. Variants of that cut in scratch runs (erramp extracted, not kept): a release device of
   1/0.45 um gave 1.332 V against 1.332 V at ss_cold, 1.8 V, 10 ns; without Cff the output
   peaked at 1.36 to 1.40 V; a linear OTA alone did no better at ff_cold and 1.8 V.
3. This revision (no release comparator, 700 um shunt, gate limit a hundred times the push),
   `signoff sim signoff/icereg.toml wake --corner tt,ss_hot,ss_cold,ff_cold` on commit
   a452e17: wake_vout_max 1.311 to 1.359 V, 7 of 8 over; a push of 40 units through a 12 um
   mirror brought it to 1.305 to 1.339 V but the dip after the release grew to 178 to 396 mV
   (sleep_dip, at most 150 mV).

Cause
-----
With 1 nF a 4.9 mA fall in 10 ns lifts the output by about 4.8 mV per ns until the pass
current has followed. From the DC maximum of 1.236 V to the threshold of about 1.27 V takes
7 ns, and from there to 1.32 V another 10 ns, within which the comparator must trip and the
push must move the 0.7 pF gate and Cc by about 0.8 V: at 100 uA that alone is 8 to 15 ns,
and the pass device is still conducting while PG climbs. A stronger push holds the peak but
overshoots the gate, and without a release path the output then dips far below 1.2 V. A lower
threshold would have to sit within 34 mV of the DC maximum, where the clamp's own offsets put
its standing current at risk.

Fix
---
None yet: both rows stay in signoff/pending with their best figures. The announced case is
the boost mode's (architecture, revision 3); the unannounced one needs a push that ends with
the error, which is the next attempt.
