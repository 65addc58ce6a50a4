Design review
=============

The plan was reviewed once before any design work. Each reviewer was given only
the specification and the plan, worked concrete cases through it by hand, and
reported only faults that could be shown with a failing case. The plan was
fixed for every finding. The table keeps the result, with the bench or run that
covers each case now.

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
       9 uA). Cm1 was then taken above its Butterworth value for 55 deg at no
       load.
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
