Mirror mismatch woke the down path at DC
========================================

Failure
-------
With the rectifier mirrors at 2 um by 1 um (NMOS) and 4 um by 1 um (PMOS), one of 30 mismatch
samples of dcerr held the down path fully on at the operating point (its rectifier node at
0.56 V at tt, sample 28, both supplies), and two more held it partly on (schematic runs with
the window nodes printed, not kept).

Cause
-----
A path starts where one side of the pair carries 1.4 times the other, measured through two
mirror stages on one side and one on the other. In weak inversion a small mirror's current
error is about 15 percent, so the sum of three such errors can use up the whole 40 percent
margin.

Fix
---
Every mirror of the window at four times the area (4 um by 2 um NMOS, 8 um by 2 um PMOS, the
1.4 copies in proportion). Over 30 samples at the four corners the down path's node now stays
at or below 0.14 V and the up path's gate within 0.13 V of VIN. A ratio of 1.25 was tried with
these mirrors and failed at ss_cold (node up to 0.57 V), so the ratio stays at 1.4.
