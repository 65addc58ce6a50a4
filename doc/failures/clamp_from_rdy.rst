Overload restarted the soft start
=================================

Failure
-------
With the output pulled to 0.6 V through 10 ohm, RDY fell from 1.5 V to 0.4 V for about
0.3 us at ss_cold, the soft start discharged VREFF and began again, and after release
the output fell to 40 mV and was still below 0.81 V 30 us later, so overload_recovery
gave no figure (overload bench, ss_cold, erramp extracted; scratch run, not kept). At
ff_cold the same case recovered in 5.7 us.

Cause
-----
The V1 lower clamp (Mcl in stage 2) took its drain current from RDY, which was chosen
so that the clamp could not leak VIN into V1 after EN falls. With the output held low,
stage 1 drives V1 down with a tail that the pass replica has raised, and the clamp
sourced that current from RDY. RDY is a logic output of the bias block with a 2 um
series pull-up, not a supply, and at the slow corner and 1.5 V it sagged below the
soft start's threshold.

Fix
---
Mcl now takes its drain from VIN through Mcs, a 2/0.45 um PMOS that ENB opens once EN
falls, so the clamp still cannot leak into V1 when disabled and RDY only drives gates.
stage2 gained the port ENB, and the layout draws Mcs in the PMOS row. With it,
overload_recovery is 15.6 us at ss_cold and 5.7 us at ff_cold, with peaks of 1.256 V
and 1.249 V (`signoff sim signoff/icereg.toml overload --corner ss_cold,ff_cold`, erramp
extracted).
