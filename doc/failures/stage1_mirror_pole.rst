Stage 1 mirrors too large for the no-load margin
================================================

Failure
-------
To raise supply rejection we enlarged the stage-1 mirror devices to 16 um by
8 um. The loop bench then lost about 15 deg of phase margin with no load
(schematic; that run's folder was not kept), because the diode-connected
mirror input is a pole inside the gmf1 path and its gate capacitance grew
with the area.

Fix
---
The mirrors went back to 6 um by 3 um (PMOS) and 2 um by 4 um (NMOS). The
rejection at 10 kHz and 5 mA still clears its limit at every corner in the
schematic sign-off run full3 (46.1 dB at ss_hot, the worst), so the larger
devices bought nothing we needed.

Later
-----
With the compensation sized for the 1 nF domain, the crossing with no load is near
24 kHz instead of about 1 MHz, so mirror poles at a few megahertz cost almost no
phase. Stage 1 now uses 32 um by 8 um NMOS and 20 um by 2 um PMOS mirrors, for the
reasons in the notes on supply rejection and on the stage-1 latch.
