The model missed rejection at ss_cold
=====================================

Failure
-------
The first model gave 52.65 dB of rejection at 10 kHz, 5 mA and 1 nF at ss_cold, against
55.69 dB on transistors, a difference of 3.05 dB (model_match allows 3 dB). The other corners
were within 1.3 dB (`signoff sim signoff/icereg.toml model`, every corner, erramp extracted, on
the working tree before commit 95ab181; that model was never committed).

Cause
-----
The ripple that reaches the input pair's gates comes from its tail, and the tail moves with
the replica current, that is with Vsg of the pass device, not with VIN alone. The block runs
hold PG while VIN is driven, so VIN's coupling into VREFF and FB alone overstated the gate
ripple. In the closed loop PG follows VIN and most of it cancels. At ss_cold the reference
path is the largest one, so the error showed there first.

Fix
---
PG's coupling into VREFF, FB and V1 (crpg, cfpg, c1pg) is taken from PG's drive in the same
block runs. The model as committed in 95ab181 then agreed within 0.02 dB at every corner (the
same bench command).
