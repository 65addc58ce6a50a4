The model missed rejection at light load
========================================

Failure
-------
With every residual conductance taken at 5 mA, the model's rejection at 10 kHz and 0.1 mA
was 29.9 dB at tt against 42.0 dB on transistors (`make records` at commit ba45e85 against
the psrr bench). Only 5 mA is held by a row, so the bench did not show it.

Cause
-----
The stages' output conductances and supply paths scale with their currents, which follow the
load through the replicas. Taken at 5 mA, stage 2's residuals were ten times too large at
0.1 mA. Once they were taken at both loads, the light-load fit gave go2 slightly below zero,
and that negative conductance stalled the model's operating point at two corners.

Fix
---
The residuals are split at both loads and interpolated in the pass current, the replica share
of stage 1's balance enters as the integral of its slope, output conductances are held at zero
or above, and the model decks give ngspice a nodeset of 1.2 V on VOUT. The model bench now
prints the light-load comparison too.
