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
550 kHz at 5 mA, and the margin stays at 55 degrees or more at every corner. A soft start ramps the reference after
the bias is up, and a bleed on VOUT helps the loop follow it. The error amplifier with Cm1 and Cm2
is drawn (about 250 by 250 um, doc/erramp_layout.png). The other blocks are schematics.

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
     - 7.90 mV
     - 8.13 mV
     - ss_hot, 1.8 V, sample 7 of 30
     - extracted
   * - phase_margin
     - at least 45 deg
     - 56.9 deg
     - 55.0 deg
     - ff_cold, 1 mA, 0 nF
     - extracted
   * - stability_noload
     - at least 45 deg
     - 66.0 deg
     - 62.0 deg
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
     - 34.0 dB
     - 27.3 dB
     - ss_hot, 5 mA, 0 nF
     - extracted
   * - dropout
     - at most 250 mV
     - 55.4 mV
     - 97.7 mV
     - ss_cold, 5 mA
     - extracted
   * - undershoot
     - at most 150 mV
     - 91.1 mV
     - 120.6 mV
     - ss_hot, 1 nF
     - extracted
   * - startup_settle
     - at most 20 us
     - 14.6 us
     - 15.8 us
     - ss_hot, 0.1 mA, 0 nF
     - extracted
   * - startup_peak
     - at most 1.32 V
     - 1.200 V
     - 1.292 V
     - ss_hot, 0.1 mA, 1 nF
     - extracted
   * - iq
     - at most 100 uA
     - 68.4 uA
     - 68.4 uA
     - tt, 1.8 V (tt only)
     - extracted
   * - function_tt
     - at least 40 dB
     - 48.4 dB
     - 48.4 dB
     - tt, nominal domain (tt only)
     - extracted
   * - function
     - at most 60 mV
     - 8.49 mV
     - 9.21 mV
     - ss_cold, nominal domain
     - extracted
   * - bias_startup
     - at most 5 us
     - 0.188 us
     - 0.238 us
     - ss_cold
     - schematic
   * - model_match
     - at most 3 dB
     - 0.007 dB
     - 0.024 dB
     - ss_cold, 5 mA, 1 nF
     - model against extracted
   * - gmf1_ratio (own)
     - 0.9 to 1.1
     - 1.002
     - 0.981
     - ss_hot, 5 mA bias point
     - schematic
   * - gmf2_ratio (own)
     - 0.9 to 1.1
     - 0.983
     - 1.041
     - ss_cold, light-load bias point
     - schematic
   * - model_gmf1_ratio (own)
     - 0.9 to 1.1
     - 0.999
     - 0.981
     - ss_hot
     - model from extracted
   * - model_gmf2_ratio (own)
     - 0.9 to 1.1
     - 0.987
     - 0.978
     - ff_cold
     - model from extracted
   * - replica_loop (own)
     - at most -6 dB
     - -15.1 dB
     - -13.4 dB
     - ff_cold, 5 mA, 1 nF
     - extracted
   * - overload_recovery (own)
     - at most 20 us
     - 
     - 15.6 us
     - ss_cold (ff_cold and ss_cold only)
     - extracted
   * - overload_peak (own)
     - at most 1.32 V
     - 
     - 1.256 V
     - ss_cold (ff_cold and ss_cold only)
     - extracted
   * - ioff_ua (own)
     - at most 1 uA
     - 0.423 uA
     - 0.477 uA
     - ss_hot
     - extracted
   * - iref_off_na (own)
     - at most 10 nA
     - 0.00007 nA
     - 0.0023 nA
     - ss_hot
     - extracted
   * - startup_ramp (own)
     - at most 100 mV
     - 116 mV
     - 168.4 mV
     - ss_hot, 5 mA, 1 nF
     - extracted, missed
   * - undershoot_release (own)
     - at most 150 mV
     - 142.9 mV
     - 184.7 mV
     - ss_hot, 1 nF
     - extracted, missed

Figures come from the sign-off run of commit ba45e85 (`signoff run signoff/icereg.toml`, 28
minutes for the rows and 5 for the planted faults, both of which were caught): every row at the
corners tt (1.65 V, 27 C), ss_hot (1.5 V, 125 C, slow passives), ss_cold (1.5 V, -40 C, slow
passives) and ff_cold (1.8 V, -40 C, fast passives), at 0 and 1 nF where the row names the
domain, dc_error over 30 mismatch samples at 1.5 and 1.8 V. The model changed after that run
and the circuit did not, so the three model rows are taken from the model bench in the run of
commit 729bcfe by `make records` (doc/records.rst). Typical is the worst value at tt over the
row's loads and domains. "Extracted" means that erramp ran from its extracted layout with wire
capacitance while the other blocks ran from schematics, which is the case for every bench of the
whole regulator. "Schematic" means that the row's bench ran on schematic blocks alone. "Model"
figures come from the Verilog-A model (doc/model.rst).

Curves
------

All curves are at tt, erramp extracted, other blocks from schematics (`make plots`, from the
benches' own runs).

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

- While the soft start ramps, VOUT runs up to 168.4 mV ahead of twice VREFF at ss_hot, 5 mA and
  1 nF (own row startup_ramp, at most 100 mV). Settling and peak stay within the specification.
- When the load falls back from 5 to 0.2 mA, the output dips 184.7 mV at ss_hot with 1 nF, and
  142.9 mV at tt (own row undershoot_release, at most 150 mV). The pass device is turned almost
  off by stage 2's pull-up and the replica-fed sink together.
- Right after the 0.2 to 5 mA step the output rings up to 122.5 mV above its level at tt and
  151 mV (1.351 V) at ss_cold. No row holds this overshoot.
- At the crossing corners run outside CI, start-up settles in 23.1 us at ff_wcs and peaks at
  1.327 V at ss_bcs, and the output reaches 1.50 V after an overload is released at ff_hot_low
  (doc/crossings.rst).
- Supply ripple between about 1 and 4 MHz is not rejected. On the model the output carries up to
  5.2 dB more than the input carries (ff_cold, 5 mA, 1 nF, near 2 MHz) of it (doc/records.rst), so the buck's switching ripple must be filtered ahead of VIN.
- On the model, a domain that goes from 0.1 to 5 mA within one clock cycle pulls the output down
  by 338 to 465 mV over the four corners, and clock gating with 2.5 mA kept steady moves it by 62 to 88 mV (doc/records.rst).
  The undershoot row assumes a 1 us edge, so a domain should spread its wake-up over about a
  microsecond.
- The model's undershoot is 10 to 16% smaller than the transistors', so its profile figures are
  somewhat optimistic.
