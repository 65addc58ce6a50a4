Start-up help's share of stage 2's sink held the output low as it ended
=======================================================================

Failure
-------
With typical devices at 125 C and VIN 1.8 V and a 0.1 mA load the output settled 25.07 us after
EN with 1 nF and 25.00 us with none, against 20 us (`signoff sim signoff/icereg.toml startup
--corner tt --at vdd=1.8 --at temp=125 --at iload=1e-4,5e-3 --at cdom=0,1e-9` on commit
8f68b77). A scratch rerun of the same deck with HELP, PG and V1 saved (erramp extracted, not
kept) had the output at 1.1939 V 8 us after EN, drifting down to 1.1834 V at 25 us while HELP
fell from 1.39 to 0.6 V, and back at its final 1.1960 V by 33 us. The sign-off corners take
typical devices only to 27 C and 1.65 V, so no row saw it. The row startup_settle_tt_hot now
holds this case.

Cause
-----
The help added about 18 uA to stage 2's adaptive sink through Mh2 (4 um). That share had to be
carried by Mo, so V1 sat higher while the help ran and had to come back down, 0.18 V over about
15 us, as it faded. Stage 1 at light load slews V1 into Cm1 only with an error at FB, so the
output ran about 12 mV low for as long as the help was ending, which hot and at light load is 20
to 30 us after EN. It is not a shift of the balance point: in scratch runs with the whole help,
or each of its parts, held on for good, the settled output moved by less than 2.5 mV.

Attempts
--------
1. Mh2 removed (commit 68a0786). Over 72 scratch cases (tt, ss and ff devices at -40, 27 and
   125 C, 1.5 and 1.8 V, 0.1 and 5 mA, 0 and 1 nF) the output settled within 16.7 us and stayed
   within 6.6 mV of its final value from 20 us. But in the CI run of commit 14ee184 three benches
   whose operating point comes from a transient from power-up did not run at ff_cold: dcerr
   (one mismatch sample at 1.5 V) and func stopped with a time step too small, and dropout did
   not end within its time.
2. Mh2 at 1 um: the dropout bench at ff_cold still did not end (scratch run, 400 s).
3. Mh2 at 2 um (commit bd58043): the 72 cases settled within 11.3 us and stayed within 8.6 mV
   from 20 us, but in the CI run of that commit the clamp loop bench at ss_cold with 1 nF found
   no operating point (time step too small).
4. Mh2 at 3 um (scratch): startup_ramp rose to 97.6 mV at ff_cold, and with other runs beside
   them the dropout bench at ff_cold and one dcerr sample at ff_cold and 1.5 V ran out of time.

These bench failures had one cause, which the width of Mh2 only moved about: once the help has
ended, hd (the gate of Mhd, Mh1 and Mh2) was held by picoamperes of leakage alone, so each
operating point search met a nearly singular node. In scratch copies of the 3 um decks a test
resistor from hd to VIN cut the dcerr sample from 98 s to 12 s with the same figure (6.58 mV)
at 1 Gohm, and the dropout deck at ff_cold from 108 s to 14 s (54.68 mV) at 100 Mohm.

Fix
---
Mh2 is 2 um, half the help's share of the sink, and Mk (1/16 um from VBP, about 60 nA at tt)
holds hd at VIN once the help has ended; bleed takes VBP as a new port. On the schematic of
commit d9b54c7 (erramp extracted), `signoff sim signoff/icereg.toml startup` gives settling at most
11.27 us, a peak of at most 1.214 V, startup_ramp at most 91.1 mV and startup_settle_tt_hot
6.77 us; clamploop at ss_cold runs all four cases (clamp_margin 67.8 deg), dropout runs at the
four corners (96.8 mV worst, ss_cold) and dcerr at ff_cold runs all 60 samples (7.37 mV worst).
Over the 72 cases (`signoff sim signoff/icereg.toml startup --corner C --at vdd=1.5,1.8 --at
temp=-40,27,125` for C in tt, ss_cold and ff_cold on commit d9b54c7, schematic with erramp
extracted, scratch output) the output settles within
11.27 us and from 20 us stays within 9.6 mV of its value at 40 us (tt, 125 C, 1.8 V, 0.1 mA,
1 nF); startup_ramp is at most 91.1 mV except with ff devices at 1.5 V and 27 C (104.1 mV).
