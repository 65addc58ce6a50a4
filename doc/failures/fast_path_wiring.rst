Wiring on the fast-path nodes tripled the undershoot
====================================================

Failure
-------
The first drawing of erramp after stage 2's change passed DRC and LVS, but with its extracted
netlist the undershoot at tt and 1 nF rose to 203.6 mV, against 54.7 mV on the schematic
(ldstep, runs not kept).

Cause
-----
Every net ran on a Metal4 spine from the left edge of the cell, which put about 100 fF on each
of the rectifier nodes u and o and on the PG clamp's comparator output x. Stripping the wire
capacitance from any one of those groups brought the undershoot back to 55 to 73 mV.

Fix
---
The window, rectifier and comparator nets have their spines among their own devices, and the
groups are ordered so that each net's devices sit together. Their loads are now 20 to 50 fF
and the extracted undershoot at tt and 1 nF is 57.7 mV.
