The output dips after the load is released
==========================================

Failure
-------
In the ldstep bench the deepest dip does not follow the 0.2 to 5 mA step but its return. With
1 nF the output falls 142.9 mV below its settled level at tt, 184.7 mV at ss_hot, 142.5 mV at
ss_cold and 112.5 mV at ff_cold, about 2 us after the load has fallen back to 0.2 mA (row
undershoot_release in the sign-off run of commit ba45e85, erramp extracted; the CI run of
8eaa89e gave the same worst figure). The undershoot row
looks only at the rising step, so no row saw it. The own row undershoot_release now holds the
return to the same 150 mV, and it is pending.

Cause
-----
When the load falls, stage 2 lifts PG quickly through its PMOS mirror, and the adaptive sink,
which follows the pass current through its replica, falls with it. The two together turn the
pass device almost off. VOUT is then discharged by the 0.2 mA load and the 50 uA floor, while
PG comes back down only with stage 2's light-load sink of about 2 uA into Cm2.

Fix
---
None yet. The candidates are a floor on the pass current while PG rises (a clamp of PG below
VIN by the floor's Vsg), a larger fixed part of the sink, or a slower pull-up of PG. Each
changes the load step, the loop at light load and the quiescent current, and must be judged
against every row again.
