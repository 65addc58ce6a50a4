gmf2 ran above gm2
==================

Failure
-------
gmf2_ratio was 1.104 at ss_cold (at most 1.1) in the sign-off run before this fix,
and 1.03 to 1.10 over the four corners at the light-load and 5 mA bias points
(ffratio bench, schematic).

Cause
-----
Mi and its copy Mf in stage 2 were the same size at the same gate, but their drains
sit at different voltages: Mf drains to VOUT at 1.2 V and Mi to p2, about 0.6 V, so
channel-length modulation gives Mf a few percent more current and gm. The PMOS mirror
that carries gm2 into PG adds to it, as Mo sees less drain voltage than Mp.

Fix
---
Mf is 9.4 um wide against Mi's 10 um, 6% narrower, which centres the ratio on 1:
gmf2_ratio is 0.968 to 1.041 over the four corners and both bias points, and gmf1 0.981
to 1.003 (`signoff sim signoff/icereg.toml ffratio`, every corner, schematic). The
layout draws Mf at the same width, interleaved with Mi.
