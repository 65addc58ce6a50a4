Design review
=============

The plan was reviewed before any design work. Each reviewer was given only the
specification and the plan, worked concrete cases through it by hand, and
reported only faults that could be shown with a failing case. The plan was fixed
for every finding of that first reading (F1 to F10). The figures in its failing
cases are the reviewers' hand calculations, not simulations. A second reading of
the plan, again without simulation, gave three more cases (S1 to S3). We ran the
shortest simulation that shows each of them, and the second table keeps what it
showed and where each case stands. The tables list the bench or run that covers
each case now.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - No load (the iq condition, tt, 1.8 V): the pass device carried only 12 to
       15 uA, gm3 fell sevenfold below the sizing point and the margin went to
       13 deg at tt and below zero at ss_hot.
     - high
     - The pass device never carries less than 50 uA (divider 40 uA, gmf2 copy
       9 uA). Cm1 stays at its Butterworth value (1.59 pF), and the margin with
       no load is a row of its own.
     - loop bench at iload = 0 (row stability_noload); iq prints vout_pp_mv
   * - F2
     - A start-up bench from all nodes at zero puts VBP at 0 V, so the beta
       multiplier starts with no start-up branch and a broken one is never
       seen.
     - high
     - biasup starts from the real zero-current state (VBP = VIN, VBN = 0), from
       EN rising and from a 1 ms supply ramp, and prints the worst.
     - biasup bench (row bias_startup)
   * - F3
     - VREFF was released at the EN edge while the bias could take 3 us; the
       loop then saw a reference step with no current and slewed.
     - medium
     - ssref holds VREFF at VSS until EN and RDY are both high.
     - startup bench with its 1 us EN-low glitch (rows startup_settle,
       startup_peak)
   * - F4
     - gm1 follows 1/R of the beta multiplier, so the crossing is lowest at
       ss_cold, and gm3 at 0.1 mA had been overstated.
     - medium
     - Butterworth sizing at ss_hot from simulated gm1, gm2 and gm3; the
       crossing is checked at every corner.
     - loop bench prints ugf_hz at every corner; psrr rows
   * - F5
     - The rejection budget counted the output-stage path, which the nested
       loops already suppress, and missed ripple entering ahead of gm1.
     - medium
     - Pair wells on the tail, C_ss at least 50 times the reference-side gate
       capacitance, the model carries the input-side paths.
     - psrr bench prints the ripple at VREFF, V1 and the tail
   * - F6
     - The pass device's beta, gm and gds did not agree with each other at
       1.5 V and 5 mA, where it sits at the triode edge.
     - medium
     - Sized for dropout from simulation (1000 um, 0.45 um), C_PG taken from
       the simulated device, Cm2 three times C_PG.
     - dropout, psrr_10k, dc_error and phase_margin at ss_hot and ss_cold
   * - F7
     - The discharge switch sat after the soft-start resistor, so a disabled
       regulator loaded VREF with 3 to 6 uA.
     - medium
     - A series switch between VREF and the filter resistor, open while EN is
       low; the discharge acts on VREFF alone.
     - iq bench, EN-low case, iref_off_na (own row, at most 10 nA)
   * - F8
     - Stage 2's PG pull-up was gated by ENB and would have pinned PG at VIN
       while enabled.
     - medium
     - bias provides ENI (EN at VIN level) and the pull-up PMOS is gated by it.
     - iq bench, EN-low case, ioff_ua (own row, at most 1 uA)
   * - F9
     - A 120 us function transient at 50 MHz would have taken 15 to 20 minutes.
     - medium
     - functt starts from the enabled state, clocks at most 20 kit cells at
       10 MHz and takes a DFT over exactly 100 us.
     - functt bench (row function_tt) and its run time in the CI log
   * - F10
     - A full copy of stage 1 with its output on VOUT puts one pair device's
       drain at 1.2 V with its source near 1.2 V, so gmf1 collapses.
     - medium
     - Stage 1 is a symmetrical OTA and gmf1 is a second pair of crossed 1:1
       outputs of the same mirrors.
     - ffratio bench, own rows gmf1_ratio and gmf2_ratio (within 10% of 1)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - What was run, and the fix
     - Covered by
   * - S1
     - Logic that draws 5 mA at a 10 MHz clock switches 5 mA / (1.2 V x
       10 MHz) = 417 pF every cycle, while the loop was sized for the 10 pF
       the plan allowed (CL about 34 pF). The loop is stable only while
       β·gm1/Cm1 stays below gm3/CL, so a real domain makes it oscillate at
       light load.
     - high
     - Shown by the loop bench at tt with no load (run cdom_tt, schematic):
       55.8 deg at 40 pF, 50.7 deg at 50 pF, 38.9 deg at 60 pF of domain
       capacitance. Sizing Cm1 and Cm2 for about 450 pF needs some 21 pF and
       45 pF of cmim, which does not fit in the erramp's 150 by 150 um, so
       the fix is a change of architecture. It gets the same review before
       it is built. Not fixed yet.
     - own row stability_domain (loop at 417 pF and 0, 0.1 and 5 mA), on the
       pending list with its worst figure
   * - S2
     - The kit cells of func and functt draw about 2 uA of the 5 mA, and a
       steady sink carries the rest, so a regulator that slews on real
       current pulses would still pass both rows.
     - medium
     - func prints the logic's mean current (icells_ua, 1.69 uA at tt in run
       func4_tt, schematic). A
       pulsed share of the 5 mA at the domain clock brings the domain's own
       capacitance with it, so it waits for the fix of S1. Not fixed yet.
     - pending item pulsed_load
   * - S3
     - A model fitted at 5 mA alone meets the rejection row but starts a 0.2
       to 5 mA profile with gm3 more than ten times too high and with no
       limit on PG's slew (about 9 uA into some 10 pF).
     - medium
     - The model is not built yet. Its rule: gm3 and the output conductance
       are taken against load from 0.1 to 5 mA, stage 2's current limit into
       PG is included, and the model's undershoot is compared with the ldstep
       result before any load profile is recorded.
     - pending item model
