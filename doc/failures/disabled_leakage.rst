Supply current after EN falls
=============================

Failure
-------
20 us after EN fell the regulator still drew 0.5 uA from VIN at tt with no domain
capacitance, where the first cut drew 2 nA (iq bench, ioff_ua).

Cause
-----
Two nodes that the enable does not touch held devices on. When VOUT falls, Cc1
pushes d1 down by the same step, and Msr1 stays on until its 0.1 uA diode, now
unbiased, recharges 1 pF, which takes milliseconds. And gcl, the V1 clamp's gate,
discharges only through two unbiased diodes, so Mcl kept conducting from VIN into
V1, which the EN-low clamp holds at VSS.

Fix
---
Mdr holds d1 at VIN until RDY, and Mcl takes its drain from RDY instead of VIN.
ioff_ua is 0.012 uA at tt with no domain. With 1 nF the output takes some 100 us to
discharge through the divider, and while it falls Cm2 carries about 0.4 uA from VIN
through the PG pull-up; that is the 0.42 uA that ioff_ua shows there.
