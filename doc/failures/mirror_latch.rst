Stage 1 latched with the pass device fully on
=============================================

Failure
-------
With the replica feeding stage 1's tail, an operating point at ss_hot and 5 mA
came out at VOUT = 1.417 V with PG at 0 and no warning: a second stable state
(schematic scratch runs while sizing, not kept). Started from a guess with PG at
0, the same netlist also latched at ff, 125 C and 1.5 V at every load.

Cause
-----
With PG at 0 the replica drives some 20 uA into the tail. The PMOS mirror diodes
of stage 1 (6 um by 3 um) needed 1.2 V of gate drive for that current, which put
pb at 0.29 V and Mnb into triode, while the NMOS side kept its full current. V1
then fell even though FB was above VREFF, so stage 2 never lifted PG.

Fix
---
The PMOS mirrors and their copies are 20 um by 2 um, so they stay in weak
inversion up to the largest tail, and the stage-2 sink that follows the load is
limited (Mdl and Mal). Operating points started from the latched guess (PG at 0,
VOUT at 1.45 V, V1 at 0.3 V) now return to 1.2 V at tt, ss_hot, ss_cold, ff_cold
and ff at 125 C and 1.5 V, at 0, 1 and 5 mA. The overload bench covers the same
state in a transient (own rows overload_recovery and overload_peak).
