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
     - psrr bench prints the ripple at VREFF, V1 and the tail; row model_match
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

Second reading and the domain
-----------------------------

The second reading (S1 to S3), a reading of the first landing's netlists and
waveforms with short scratch runs (R1 to R5), and a review of the revised plan
(D1 to D4) all came back to the same gap: the domain the regulator exists for
brings up to 1 nF to VOUT, and the first cut was sized for 34 pF. The plan was
revised to state the domain as 0 to 1 nF, size the compensation for it and make
both gain stages' bias follow the load. The figures under "Covered by" are from
the final sign-off run named in the README (schematic, with erramp extracted).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - A 5 mA domain at 10 MHz switches 417 pF per cycle while the loop was
       sized for about 34 pF; the first cut gave -75 deg at ff_cold with no
       load and 417 pF.
     - high
     - Domain stated as 0 to 1 nF, compensation sized for 1 nF, stage bias
       from replicas of the pass device (R2).
     - locked rows phase_margin and stability_noload at 0 and 1 nF
   * - S2
     - The function benches' kit cells drew 0.03% of the load, so current
       pulses were never tried.
     - medium
     - func and functt run the nominal domain: 1 nF, 2.5 mA as 25 pC pulses
       at 100 MHz, the kit cells at 10 MHz and a steady sink; func prints
       each share's mean current.
     - rows function and function_tt at 1 nF
   * - S3
     - A model fitted at 5 mA alone would start a load profile with gm3 ten
       times too high and no slew limit at PG.
     - medium
     - The model takes the pass device as an EKV curve through its light-load
       and full-load points with gm3 and gds3, stage 2's sink current and
       stage 1's limits at both loads, and its residual terms at both loads
       (doc/model.rst). Its undershoot is compared with ldstep's before any
       profile is recorded: 10 to 16% below it at every corner.
     - model bench (undershoot_model_mv against undershoot_ldstep_mv, and
       psrr_10k_light_err_db); doc/records.rst
   * - R1
     - At tt and 5 mA VOUT reached 1.12 V 0.7 us after VREFF was released,
       while twice VREFF was near 0.5 V.
     - medium
     - PG is held at VIN until RDY, start-up help while the ramp runs, and a
       lower clamp on V1 so that the loop keeps control (failure note "Start-up
       ran ahead of the ramp"). VOUT still runs up to 168 mV ahead at 5 mA and
       1 nF at ss_hot; four recorded sets of attempts have not closed it.
     - own row startup_ramp (at most 100 mV), pending with its worst figure;
       startup rows at 0 and 1 nF
   * - R2
     - Capacitors merely scaled for 1 nF: crossing 26 kHz and 26.7 dB at
       ss_cold, start-up not settled in 30 us.
     - high
     - Replica 1:200 into stage 1's tail and 1:333 into a limited sink of
       stage 2; the crossing at 5 mA is 320 to 600 kHz.
     - psrr_10k, phase_margin, undershoot and startup rows; replica_loop
   * - R3
     - The lock held every row at 10 pF.
     - high
     - The lock runs the domain's two ends; every deck takes {cdom} with a
       default of 1 nF.
     - the lock
   * - R4
     - The pulsed domain's switch-on fell inside functt's DFT window.
     - medium
     - In functt the pulse share carries its mean in the operating point and
       turns into pulses of the same mean after the first picosecond.
     - row function_tt; the no-ripple run recorded in the README
   * - R5
     - Whether the domain's capacitance is real depends on its clock.
     - medium
     - Domain window 0 to 1 nF and the per-cycle droop I/(f C_dom) in the
       README.
     - func and functt at the nominal domain
   * - D1
     - Butterworth capacitors for 1 nF at the first cut's floors came to 160
       to 245 pF.
     - high
     - Floors cut to 0.75 uA in stage 1 and about 2.6 uA in stage 2. The rule
       still asks 114 pF (failure note "Butterworth capacitors over the
       budget"); 38.8 pF are drawn and the loop bench judges them.
     - phase_margin and stability_noload; erramp's drawn area
   * - D2
     - At 0.1 mA the light-load loop cannot settle in 20 us.
     - high
     - Start-up help from RDY while the ramp runs (1 mA bleed on VOUT and
       extra tail and sink current, all gone in steady state).
     - startup_settle at 0.1 and 5 mA, 0 and 1 nF, every corner
   * - D3
     - functt with 100 MHz pulses was said to overrun CI.
     - medium
     - functt works the pulses out from the time, so they set no breakpoints,
       relaxes chgtol to 1e-12 and puts breakpoints where the clock buffer and
       the flip-flops switch (failure note "Function benches stopped in the
       transient"). It takes under 10 minutes at tt instead of 30, and its
       limit is 15 minutes.
     - CI log of functt
   * - D4
     - A PULSE source starts at its initial value, so the pulse share arrived
       as a 2.5 mA step at t = 0.
     - medium
     - As R4.
     - as R4

Third reading: large signals and the boost mode
-----------------------------------------------

The third reading drove the built regulator with the loads and supplies that a real domain
brings, in scratch runs of its own (T1 to T7), and a reading of the revised plan gave E1 to
E5. This revision builds T1, T2, T3 and E4. T4 to T7 and E2 are the next revision's, and E1,
E3 and E5 belong to the boost mode; each of those stands in signoff/pending under a key with
no colon until it is built. The figures under "Covered by" are from the sign-off run named in
the README, of commit 490c307 (erramp extracted, the other blocks from their schematics).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - T1
     - Every load change overcorrected by about as much as it moved: 0.1 to 5 mA in 1 us
       at tt and 1 nF dipped 113 mV and then rose 145 mV above its level; stage 2's
       edge-driven slew-rate paths were unbounded and its adaptive sink collapsed with the
       pass current.
     - high
     - Cc1, Cc2 and the edge paths are gone. Stage 2's error window (a PMOS pair on FB
       against VREFF) starts a down path on PG below the window and an up path above it,
       each growing with the error and ending with it. PG's upper limit is the gate of a
       diode-connected 1:50 replica of the pass device carrying a quarter of a bias unit,
       so the pass device keeps about half of its 50 uA floor and is never switched off;
       a limit at the whole floor would sit on the no-load point (failure notes
       "PG clamp lost to stage 2's mirror", "Mirror mismatch woke the down path at DC",
       "Keepers turned the fast paths into a linear path").
     - ldstep rows step_peak, overshoot_release, undershoot_release and full_undershoot,
       full_step_peak, full_overshoot, full_release (0 and 1 nF, every corner): all met, the largest
       full_undershoot 143.3 mV (ss_hot, 0 nF), full_overshoot 118.0 mV, undershoot_release
       91.1 mV (ss_hot, 1 nF), full_release 87.1 mV, step_peak 67.3 mV
   * - T2
     - An abrupt wake or sleep (0.1 to 5 mA and back in 10 ns, 1 nF) dipped 260 mV and
       371 mV, the second to 0.83 V for several microseconds.
     - high
     - As T1, with the overshoot clamp of T3. The 10 ns rise's dip is printed, not held to
       a row: no linear loop on this supply current holds it, which is the boost mode's
       work (E1, E3, E5).
     - wake bench, mode idle: after the 10 ns sleep the dip
       below 1.2 V is 94.0 to 134.3 mV (sleep_dip, met); the 10 ns wake dips 203 to
       295 mV (printed); the highest output is 1.311 to 1.344 V (wake_vout_max, 6 of 8
       cases over, pending) and 1.240 to 1.272 V with 1 us edges (met)
   * - T3
     - The output rose above 1.32 V in ordinary operation: 1.344 V after a 1 us step,
       1.393 V after a 10 ns one, 1.50 V after an overload release at ff_hot_low.
     - high
     - The overshoot clamp on VOUT: a shunt of 700/0.45 um driven by a linear OTA and a
       push comparator on the fbdiv tap at 17/36 against VREFF (threshold about 1.27 V);
       the push is capped at 30 bias units into the gate. It is held off while the start-up
       help runs.
     - own ceiling rows ldstep_vout_max, wake_vout_max, wake_vout_max_slow, overload_peak
       and startup_peak at every corner; clamp_margin: ldstep_vout_max at most
       1.313 V, startup_peak at most 1.214 V and wake_vout_max_slow at most 1.272 V are met;
       wake_vout_max (1.344 V) and overload_peak (1.393 V at ss_hot) are pending after
       three recorded attempts (failure note "Output ceiling after fast releases");
       clamp_margin 59.1 to 83.0 deg (failure notes "Overshoot clamp in a relaxation with
       its release comparator", "Overshoot clamp's shunt ran out of drive at ss_cold",
       "Start-up at light load outlasted its help, and the clamp woke with the bias")
   * - T4
     - A 300 mV supply step in 1 us moved the output 34 to 38 mV at 5 mA.
     - medium
     - Not built yet (PG follows VIN above the crossing).
     - pending: review_T4
   * - T5
     - Start-up missed startup_peak at ss_bcs and startup_settle at ff_wcs; startup_ramp
       168 mV at ss_hot.
     - medium
     - Not built yet (a linear soft start). With the longer start-up help of this revision
       (failure note "Start-up at light load outlasted its help, and the clamp woke with the
       bias") startup_settle and startup_peak hold at the crossings (record "Crossings").
     - pending: review_T5, crossing_startup_ramp
   * - T6
     - Rejection turned into gain from 1 to 4 MHz at tt, 5 mA, 1 nF.
     - medium
     - Not built yet (as T4).
     - pending: review_T6
   * - T7
     - One folder held three kinds of script.
     - low
     - Not built yet.
     - pending: review_T7
   * - E1
     - The boost mode's swap landed one clock off the domain's current.
     - high
     - Not built yet (boost mode).
     - pending: review_E1, boostctl
   * - E2
     - A soft-start ramp from the bias current spread threefold over the corners.
     - high
     - Not built yet (the ramp from VREF over rppd).
     - pending: review_E2
   * - E3
     - A ghost DAC mirrored from VBN spread threefold over the corners.
     - high
     - Not built yet (boost mode).
     - pending: review_E3, boost
   * - E4
     - A shunt driven by VOUT alone can't be quiet at the DC maximum and strong at 1.30 V.
     - medium
     - The clamp of T3 is class AB: its OTA and comparator stand at about 2.6 uA from VIN
       with the output at the DC maximum (tt), and the push reaches 105.7 uA at tt and 128.5 uA at
       ff_cold in the clamp block bench's 5 mA release, but only 64 to 69 uA at ss_cold and
       ss_hot (pending: clamp_push_peak) into the
       shunt's gate.
     - clamp_standing (at most 5 uA, mismatch run, from a transient) and iq: clamp_standing 2.23 to 3.07 uA
       over 30 samples at tt; iq 80.5 uA at tt and 1.8 V with the clamp on
   * - E5
     - One ramp length can't serve a 10 to 100 MHz clock.
     - medium
     - Not built yet (boost mode).
     - pending: review_E5, boostctl
   * - L1
     - 1 us steps at 1.8 V with ss and tt devices dipped up to 238 mV: the adaptive sink
       drove the pass current past the load, into the clamp and the current limit.
     - high
     - Replica gate behind a 4 us low-pass.
     - undershoot_full_supply, 89.6 mV worst
   * - L2
     - At tt, 125 C, 1.8 V and 0.1 mA start-up settled in 25 us: the help's share of stage 2's
       sink made V1 slew back as the help ended.
     - medium
     - The help's share of stage 2's sink is halved; Mk holds the help's mirror gate off after it.
     - startup_settle_tt_hot, 6.77 us
