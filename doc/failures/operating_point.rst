Operating point missed by Newton iterations
===========================================

Failure
-------
With the stage currents cut to a fraction of a microampere for the 1 nF domain,
ngspice's operating point failed at some loads and corners: Newton iterations,
gmin stepping and source stepping all failed, and the default transient fallback
(10 us) stopped before the soft start and the 2 pF start-up node had settled. The
loop bench then read VOUT near 0.88 V at tt and 0.1 mA and refused to measure
(schematic scratch runs while sizing, not kept). A state found that way is not a
solution: at it, Ms1 sinks 0.92 uA from V1 while Mo1 sources 0.03 uA.

Cause
-----
Starting from zero, V1 sits far below its working level, so Mi and Mf are off and
V1's only conductances are a few nanosiemens. Three cascaded high-gain stages
around that node make the iterations jump, and a 0.25-unit tail source made it
worse. A nodeset on V1 helped at some points and not at others.

Fix
---
The benches that start from the enabled state (loop, psrr, dcerr, dropout,
replica, overload, functt) set ngspice's transient fallback to 200 us with
`optran 1 1 1 100n 200u 0`, so the fallback is a power-up that runs past the soft
start and its help. Where Newton iterations still fail, the result is the settled
power-up state: at ff_cold with no load it agreed with a converged operating point
to 1 uV. signoff notes each such run.
