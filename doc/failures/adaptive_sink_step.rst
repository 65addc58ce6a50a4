Adaptive sink ran the pass current past the load
================================================

Failure
-------
With slow and typical devices at VIN 1.8 V the 0.2 to 5 mA step with a 1 us edge dipped far
more than at 1.5 V: 238.2 mV with ss devices at -40 C and no domain, 204.5 mV with tt devices at
-40 C and 1 nF, 169.6 mV with ss devices at 27 C and 1 nF, against 150 mV (`signoff sim
signoff/icereg.toml ldstep --corner ss_cold,tt --at vdd=1.8 --at temp=-40,27 --at cdom=0,1e-9`
on commit 74e686f, erramp extracted). The sign-off corners take slow and typical devices to
1.65 V at most, so no row saw it. The row undershoot_full_supply now holds these cases.

Cause
-----
Scratch reruns of the same decks with PG, the window nodes, ILIM, the limit's limb and the
clamp's gate saved (not kept) showed a chain of three parts. Stage 2's adaptive sink took its
current straight from the pass replica, so within the step it grew with the pass current and
pulled PG further down: a positive feedback that the linear path, behind Cm1, could not follow.
The pass current ran ahead of the load and the output rang 75 to 97 mV above its level, past the
overshoot clamp's threshold of about 71 mV. The clamp's gate then went to about 0.9 V and came
down only through its OTA's half bias unit, over several microseconds, so its shunt drew
milliamperes that the pass device had to supply. The supply current reached 10 to 18 mA, the
current limit's replica passed its reference, and the limit and stage 2's down path chattered
while the output fell. With the shunt disabled the same steps dipped 71 to 87 mV and drew at
most 6.8 mA.

Attempts
--------
Each was run on the issue's cases and on the 10 ns wake bench at four corners (scratch, erramp
extracted):

- the down path at half and at a sixth of its strength, alone or with the up path halved: the
  clamp still tripped at two to five of eight cases;
- a capacitor from VOUT into the window's VREFF-side diode (1 to 8 pF): 1 and 2 pF kept the
  clamp quiet in most cases, but sleep_dip rose to 150 to 206 mV;
- a lead network at the window pair's FB gate: worse in every case;
- the positive part of C dVOUT/dt into the same diode: as an ideal source (4 pF) every case met
  and the 10 ns wake peaked at only 1.25 to 1.27 V, but as a common-gate stage or a flipped
  voltage follower at a quarter to one bias unit it was too slow and compressed, and no better
  than before;
- a sixth of the replica: every case met, but the loop loses most of its load-following bias;
- a third of the replica unfiltered beside the filtered rest: the clamp tripped again at ss
  devices, 1.8 V and no domain.

Fix
---
Mr2's gate follows PG through Rf (rhigh, 0.5/660 um) and Cf (cmim, 36 um), about 4 us, so the
sink follows the load but not a step. Over 18 cases at 1.8 V (tt, ss and ff devices at -40, 27
and 125 C, 0 and 1 nF) the supply current stays within 5.8 mA and the clamp's gate below 0.14 V,
and the issue's cases dip 69 to 90 mV. Costs: the loop loses about 3 degrees at 5 mA and 5 at
no load, since the sink's positive feedback no longer reaches the crossing; after the load falls
from 5 mA to none the lagging sink holds the pass current on a little longer, and the output
rises up to 118 mV above its level at ss_hot with no domain (was 65 mV); after an overload is
released the output sags about 45 mV for some 10 us before it settles, so overload_recovery
rose from 17.7 to 18.8 us at ff_cold and from 20.55 to 27.72 us at the crossing ff_wcs with
1 nF (a 2.2 us time constant gives 28.7 us there). The figures of the sign-off run are in the
README, those of the crossings in their record.

The 10 ns wake of the domain still takes the supply current past the limit at some corners,
because its recovery overshoot trips the clamp, which then holds for microseconds. That is the
clamp's release, the architecture's shunt bounded by a pass replica, which is not built yet.
