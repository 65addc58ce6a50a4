Keepers turned the fast paths into a linear path
================================================

Failure
-------
To let the fast paths start sooner, followers held their rectifier nodes about 100 mV short
of conduction. The loop bench then showed the crossing with no load at 85 to 159 kHz instead
of 55 to 67 kHz (tt, schematic, runs not kept), and over 30 mismatch samples the held node
spread by 41 mV (sigma), enough in one sample for the down path to carry several uA at DC.

Cause
-----
A held node is low-impedance but not off: each output kept a standing current, so the pair's
error current reached PG as a transconductance of about 20 uS per path at the operating point,
beside stage 1. The hold level came from four small devices, so it spread with their mismatch.

Fix
---
The keepers were removed. They had cut the dips of the 1 us steps by only 4 to 8 mV
(scratch, schematic, ss_hot and tt), and without them both paths are off at the operating
point, as the window requires.
