Overshoot clamp's shunt ran out of drive at ss_cold
===================================================

Failure
-------
With 5 mA to sink at ss_cold and 1.5 V, the clamp loop bench found no point in the clamp's
range: the output rose to 1.95 to 2.04 V while the shunt carried 4.0 mA with the 10 um
gate-limit device and 4.9 mA with 7 um (scratch runs of the clamploop deck, erramp extracted).

Cause
-----
The push into G is capped at 30 bias units, about 100 uA, and the gate limit Mrep takes it,
so the shunt carries the push times the ratio of the shunt to Mrep. At ss_cold the bias unit
and the shunt's current at a given gate voltage are both lowest, and with 1.5 V in G cannot
rise far: a 500 um shunt at 50 times the push gave 4 mA.

Fix
---
The shunt is 700/0.45 um (0.7 pF of gate) and Mrep 7 um, a hundredfold ratio. The same run
holds the output at 1.274 V with the shunt at 5.0 mA and 81.6 degrees of loop margin.
