Supply rejection set by the stage-1 mirror copies
=================================================

Failure
-------
psrr_10k came out at 41.3 dB at tt and 39.5 dB at ss_hot with 5 mA (limit 40 dB,
target 46 dB), and neither a larger pass device nor longer PMOS mirrors moved it
(schematic scratch runs while sizing, not kept).

Cause
-----
Feeding each block from a quiet copy of VIN in turn showed that stage 1 set the
figure, and within it the pair Mpb and Mo1: with both quiet the output ripple fell
to -77 dB. The NMOS copy Mnb has its drain on the PMOS diode pb, which moves with
VIN, so Mnb's output conductance turns the ripple into a current that Mo1 copies
onto V1. The FB-side copy Ms1 has its drain on the quiet V1, so nothing cancels it.

Fix
---
Every NMOS device of stage 1's mirrors is 32 um by 8 um (from 8 um by 2 um, same
current density). psrr_10k rose to 48.3 dB at tt and 45.8 dB at ss_hot. The rest
came from the replica ratios: 1:200 into the tail raises the crossing at 5 mA to
317 kHz at ss_hot, while 1:333 into the adaptive sink keeps the sink's own copy of
the supply ripple small (1:167 there cost 4 dB at ss_hot).
