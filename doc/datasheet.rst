icereg datasheet
================

icereg is a capacitor-less 1.2 V linear regulator for an always-on digital domain on IHP SG13G2.
It takes 1.5 to 1.8 V from a buck converter and supplies 0.1 to 5 mA at 1.2 V. Its only output
capacitor is an on-chip cmim array of about 22 pF, and the domain it supplies brings 0 to 1 nF of
its own.

The loop has three stages with nested Gm-C compensation. Stage 1 is a symmetrical OTA with an hv
PMOS input pair, stage 2 an hv NMOS stage with a PMOS mirror into the pass device's gate, and the
sg13_hv PMOS pass device (2000/0.45 um) is the third stage. Cm1 (V1 to VOUT) and Cm2 (PG to VOUT)
set the Butterworth response, and the feedforward transconductors gmf1 and gmf2, copies of gm1 and
gm2, cancel the right-half-plane zeros. Two replicas among the pass device's fingers make the
stages' bias follow the load. At tt the loop's crossing moves from about 50 kHz with no load to
630 kHz at 5 mA, and the margin is at least 49.3 degrees from no load to 5 mA with 0 and 1 nF
at the four corners of the table below (the least at ff_cold, 5 mA, 1 nF). A soft start ramps
the reference after the bias is up, and a bleed on VOUT helps the loop follow it. The error
amplifier with Cm1 and Cm2 is drawn (222 by 298.5 um in its own sign-off run,
doc/erramp_layout.png). The other blocks are schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VIN
     - supply
     - 1.5 to 1.8 V
     - input supply, the buck converter's output
   * - VOUT
     - output
     - 1.2 V, 0 to 5 mA
     - regulated output to the domain
   * - VREF
     - input
     - 0.6 V
     - reference, draws no DC current in either state
   * - EN
     - input
     - low below 0.3 V, high from 1.0 V to VIN
     - enable
   * - VSS
     - ground
     - 0 V
     - ground

With EN low every bias current is off and VOUT floats. The supply current is then below 1 uA.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Input VIN
     - 1.5 to 1.8 V
   * - Load
     - 0.1 to 5 mA specified, stable down to no load
   * - Domain capacitance C_dom on VOUT
     - 0 to 1 nF, on top of the internal 22 pF
   * - Temperature
     - -40 to 125 C
   * - Reference
     - 0.6 V through at most 10 kohm

The loop answers in microseconds, so within one clock cycle the domain's charge comes from its
own capacitance. A domain that draws I at clock f drops its supply by about I/(f·C_dom) each
cycle. For example, 2.5 mA of switching current at 100 MHz on 1 nF gives 25 mV, and the same
current at 10 MHz gives 250 mV. A domain team should check its clock and decoupling against this
before it relies on the regulator's own figures.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical (tt)
     - Worst
     - At
     - Source
   * - dc_error
     - at most 36 mV
     - 7.64 mV
     - 8.16 mV
     - ss_hot, 1.8 V, sample 10 of 30
     - extracted (d9b54c7)
   * - phase_margin
     - at least 45 deg
     - 52.4 deg
     - 49.3 deg
     - ff_cold, 5 mA, 1 nF
     - extracted
   * - stability_noload
     - at least 45 deg
     - 55.7 deg
     - 52.4 deg
     - ff_cold, no load, 1 nF
     - extracted
   * - psrr_10k
     - at least 40 dB
     - 48.3 dB
     - 46.5 dB
     - ss_hot, 5 mA, 0 nF
     - extracted
   * - psrr_100k (stretch)
     - at least 25 dB
     - 35.6 dB
     - 28.4 dB
     - ss_hot, 5 mA, 1 nF
     - extracted
   * - dropout
     - at most 250 mV
     - 54.9 mV
     - 96.8 mV
     - ss_cold, 5 mA
     - extracted
   * - undershoot
     - at most 150 mV
     - 83.2 mV
     - 107.2 mV
     - ss_hot, 1 nF
     - extracted
   * - undershoot_full_supply (own)
     - at most 150 mV
     - 81.4 mV
     - 89.6 mV
     - ss devices, 1.8 V, 27 C, 1 nF
     - extracted
   * - startup_settle
     - at most 20 us
     - 6.86 us
     - 11.3 us
     - ss_cold, 0.1 mA, 1 nF
     - extracted
   * - startup_peak
     - at most 1.32 V
     - 1.201 V
     - 1.214 V
     - ss_cold, 0.1 mA, 0 nF
     - extracted
   * - startup_settle_tt_hot (own)
     - at most 20 us
     - 6.77 us
     - 6.77 us
     - tt devices, 125 C, 1.8 V, 0.1 mA, 1 nF
     - extracted
   * - iq
     - at most 100 uA
     - 80.4 uA
     - 80.4 uA
     - tt, 1.8 V
     - extracted
   * - function_tt
     - at least 40 dB
     - 48.3 dB
     - 48.3 dB
     - tt, nominal domain
     - extracted
   * - function
     - at most 60 mV
     - 9.38 mV
     - 10.8 mV
     - ss_hot, nominal domain
     - extracted
   * - bias_startup
     - at most 5 us
     - 0.188 us
     - 0.238 us
     - ss_cold
     - schematic
   * - model_match
     - at most 3 dB
     - 0.008 dB
     - 0.050 dB
     - ss_hot, 5 mA, 1 nF
     - model
   * - gmf1_ratio (own)
     - 0.9 to 1.1
     - 0.999
     - 0.981
     - ss_hot, 5 mA bias point
     - schematic
   * - gmf2_ratio (own)
     - 0.9 to 1.1
     - 0.974
     - 0.959
     - ff_cold, light-load bias point
     - schematic
   * - model_gmf1_ratio (own)
     - 0.9 to 1.1
     - 0.999
     - 0.981
     - ss_hot
     - model
   * - model_gmf2_ratio (own)
     - 0.9 to 1.1
     - 0.985
     - 0.977
     - ff_cold
     - model
   * - replica_loop (own)
     - at most -6 dB
     - -35.4 dB
     - -33.9 dB
     - ff_cold, 1 mA, 1 nF
     - extracted
   * - overload_recovery (own)
     - at most 20 us
     - not run at tt
     - 18.8 us
     - ff_cold
     - extracted
   * - overload_peak (own)
     - at most 1.32 V
     - 1.292 V
     - 1.395 V
     - ss_hot
     - extracted, missed
   * - startup_ramp (own)
     - at most 100 mV
     - 91.1 mV
     - 91.1 mV
     - tt, 0.1 mA, 1 nF
     - extracted
   * - undershoot_release (own)
     - at most 150 mV
     - 68.9 mV
     - 91.1 mV
     - ss_hot, 1 nF
     - extracted
   * - step_peak (own)
     - at most 150 mV
     - 58.8 mV
     - 67.3 mV
     - ss_hot, 0 nF
     - extracted
   * - overshoot_release (own)
     - at most 150 mV
     - 31.6 mV
     - 58.3 mV
     - ss_hot, 0 nF
     - extracted
   * - full_undershoot (own)
     - at most 150 mV
     - 111.2 mV
     - 143.3 mV
     - ss_hot, 0 nF
     - extracted
   * - full_step_peak (own)
     - at most 150 mV
     - 56.9 mV
     - 67.4 mV
     - ss_hot, 0 nF
     - extracted
   * - full_overshoot (own)
     - at most 150 mV
     - 66.1 mV
     - 118.0 mV
     - ss_hot, 0 nF
     - extracted
   * - full_release (own)
     - at most 150 mV
     - 69.8 mV
     - 87.1 mV
     - ss_hot, 0 nF
     - extracted
   * - ldstep_vout_max (own)
     - at most 1.32 V
     - 1.262 V
     - 1.313 V
     - ss_hot, 0 nF
     - extracted
   * - wake_vout_max (own)
     - at most 1.32 V
     - 1.327 V
     - 1.344 V
     - ss_hot, 1.5 V, 1 nF, 10 ns
     - extracted, missed
   * - wake_vout_max_slow (own)
     - at most 1.32 V
     - 1.255 V
     - 1.272 V
     - ss_hot, 1.5 V, 0 nF, 1 us
     - extracted
   * - sleep_dip (own)
     - at most 150 mV
     - 134.2 mV
     - 134.2 mV
     - tt, 1.8 V, 1 nF
     - extracted
   * - clamp_margin (own)
     - at least 45 deg
     - 61.8 deg
     - 59.1 deg
     - ff_cold, 0.1 mA in the shunt, 1 nF
     - extracted
   * - clamp_standing (own)
     - at most 5 uA
     - 3.07 uA
     - 3.07 uA
     - tt, sample 20 of 30
     - schematic
   * - ioff_ua (own)
     - at most 1 uA
     - 0.403 uA
     - 0.458 uA
     - ss_hot
     - extracted
   * - iref_off_na (own)
     - at most 10 nA
     - 0.00007 nA
     - 0.0023 nA
     - ss_hot
     - extracted

Figures come from the sign-off run of commit 557daa4 (`signoff run signoff/icereg.toml` in CI),
except dc_error (marked d9b54c7), whose runs there did not all end in time, from the CI run of
commit d9b54c7 with the same circuit:
every row at the corners tt (1.65 V, 27 C), ss_hot (1.5 V, 125 C, slow passives), ss_cold
(1.5 V, -40 C, slow passives) and ff_cold (1.8 V, -40 C, fast passives), at 0 and 1 nF where the
row names the domain, dc_error over 30 mismatch samples at 1.5 and 1.8 V, and the undershoot
row also at 1.8 V with ss and tt devices at -40 and 27 C (undershoot_full_supply), and the
start-up row with tt devices at 125 C and 1.8 V (startup_settle_tt_hot). Typical is the worst
value at tt over the row's loads and domains. "Extracted" means that erramp ran from its extracted layout with wire
capacitance while the other blocks ran from schematics, which is the case for every bench of the
whole regulator. "Schematic" means that the row's bench ran on schematic blocks alone. "Model"
figures come from the Verilog-A model (doc/model.rst), built at each corner from that corner's
block runs.

Large signals
-------------

Stage 2 has an error window around the regulated level: once FB is about 19 mV from VREFF
(38 mV at VOUT, tt; 15 to 25 mV over the corners) a down path sinks PG or an up path sources
it, each growing with the error and ending with it. PG's upper limit is the gate of a 1:50
replica of the pass device carrying a quarter of a bias unit, so the pass device is never
switched below about half of its 50 uA floor. Stage 2's load-following sink takes its current
from a replica whose gate follows PG through a low-pass of about 4 us, so within a load step it
does not pull PG further on its own; a 0 to 5 mA step with a 1 us edge then keeps the supply
current below 6 mA, far from the current limit (scratch runs at 1.8 V, note "Adaptive sink ran
the pass current past the load"). An overshoot clamp on VOUT conducts above about
1.27 V (a tap of the divider at 17/36 against VREFF): a 700/0.45 um shunt driven by a linear
OTA, which holds it while it conducts (loop margin at least 59 degrees), and a push comparator
whose push into the shunt's gate peaks at 106 uA at tt (64 to 129 uA over the corners). It
stands at about 3 uA at the DC maximum and is held off while the start-up help runs.

With the boost mode idle, the domain's abrupt changes (0.1 to 5 mA and back in 10 ns, 1 nF)
give, over the four corners and 1.5 and 1.8 V (wake bench, same run):

.. list-table::
   :header-rows: 1

   * - Excursion
     - tt, 1.5 V
     - Worst
     - At
   * - dip after the wake
     - 225.2 mV
     - 294.7 mV
     - ss_cold, 1.8 V
   * - highest output after the wake
     - 1.289 V
     - 1.328 V
     - ss_hot, 1.8 V
   * - highest output after the sleep
     - 1.327 V
     - 1.344 V
     - ss_hot, 1.5 V
   * - dip after the sleep
     - 120.7 mV
     - 134.3 mV
     - tt, 1.8 V

The wake's dip is for the boost mode, which announces the change; no linear loop on this
supply current holds it. The same changes with 1 us edges stay within 1.240 to 1.272 V at the
top; the wake dips 71 to 117 mV and the sleep 43 to 84 mV.

Curves
------

All curves are at tt, erramp extracted, other blocks from schematics (`make plots` on commit
557daa4, from the benches' own runs).

.. image:: loop_gain.png

Loop gain at 0.1 and 5 mA, each with no domain and with 1 nF.

.. image:: rejection.png

Supply rejection from the VIN pin to VOUT. The long sweep at every corner is on the model, in
doc/records.rst.

.. image:: load_step.png

The 0.2 to 5 mA load step with 1 us edges, and back.

.. image:: startup.png

Start-up after EN rises, at 0.1 and 5 mA with 1 nF.

.. image:: dropout.png

Output against input at 5 mA.

.. image:: erramp_layout.png

The drawn error amplifier, with Cm1 and Cm2 along its top.

Known limitations
-----------------

These are open, and each stands in signoff/pending or in a note under doc/failures.

- After a 10 ns release of 4.9 mA with 1 nF the output reaches 1.311 to 1.344 V (own row
  wake_vout_max, at most 1.32 V), and after an overload is released 1.395 V at ss_hot (own row
  overload_peak); the overshoot clamp trips at about 1.27 V but needs 10 to 20 ns to take the
  current (note "Output ceiling after fast releases"). With 1 us edges the ceiling holds.
- After the load falls back to 0.2 mA with 1 nF the output recovers in a sawtooth of about 80 mV
  peak to peak for about 8 us at tt (load step curve): stage 1 slews V1 back only slowly at
  light load, and stage 2's down path fills in with short pulses each time the output leaves
  its window. The dip stays within the undershoot row's limit (undershoot_release).
- An abrupt wake of the domain (0.1 to 5 mA in 10 ns, 1 nF) dips the output 203 to 295 mV with
  the boost mode idle. The boost mode, which is not built yet, is meant for announced changes.
  The output's recovery after such a wake can trip the overshoot clamp, which then lets go
  only slowly, and in scratch runs at ff_cold, ss_cold and tt the supply current then reached
  the current limit for a few microseconds.
- The overshoot clamp's push into the shunt's gate peaks at only 64 to 69 uA at ss_cold and
  ss_hot (at least 100 uA planned), where the bias unit is smallest.
- The start-up help (a bleed of up to 1 mA on VOUT and about 12 and 9 uA more in stage 1's tail
  and stage 2's sink), and with it the hold on the overshoot clamp, falls below 0.7 V about 29 us after RDY at ss_hot,
  38 us at tt and 90 us at ss_cold: until then the clamp does not act and the regulator draws
  up to 1 mA more. The output stays within 1% of its final value through the help's end, but
  may still move by a few millivolts while it ends (at most 9.6 mV from 20 us after EN in
  scratch runs of commit d9b54c7, erramp extracted, over the supply, temperature and process ranges, note "Start-up help's share
  of stage 2's sink held the output low as it ended").
- The loop's margin is 49.3 to 53.0 degrees at 5 mA at tt, ss_hot and ff_cold, and 51.7 at
  1 mA and 52.4 with no load at ff_cold, below the architecture's 55 degrees (the
  specification's 45 hold).
- At the crossing corners run outside CI some rows miss; doc/crossings.rst has the record and
  signoff/pending the misses.
- Supply ripple between about 1 and 4 MHz is not rejected: on the model of the earlier
  revision the output carried up to 5.2 dB more of it than the input (ff_cold, 5 mA, 1 nF, near
  2 MHz; doc/records.rst, which is from that revision), so the buck's switching ripple must be
  filtered ahead of VIN.
- doc/records.rst (rejection sweeps and load profiles on the model) is from the model of the
  earlier revision, before stage 2's error window and the clamp, and has not been run again.
