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
3. Mh2 at 2 um, the fix below.

Fix
---
Mh2 is 2 um, half the help's share of the sink. Over the same 72 scratch cases the output settles
within 11.3 us and stays within 8.6 mV of its final value from 20 us (tt, 125 C, 1.8 V, 0.1 mA).
`signoff sim signoff/icereg.toml startup --corner tt,ss_hot,ss_cold,ff_cold` gives settling at
most 11.27 us, a peak of at most 1.214 V and startup_ramp at most 91.0 mV (was 106.2 mV), and
startup_settle_tt_hot 6.65 us; dcerr and dropout at ff_cold and func at the four corners run
through. At the crossings startup_ramp is at most 123.2 mV at ss_bcs (was 151.7 mV).
