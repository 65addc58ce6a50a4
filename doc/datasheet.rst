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
stages' bias follow the load, so the loop's crossing moves from about 50 kHz with no load to
500 kHz at 5 mA while the margin stays above 55 degrees. A soft start ramps the reference after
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

@TABLE@

Figures come from the sign-off run @RUN@: every row at the corners tt (1.65 V, 27 C), ss_hot
(1.5 V, 125 C, slow passives), ss_cold (1.5 V, -40 C, slow passives) and ff_cold (1.8 V, -40 C,
fast passives), at 0 and 1 nF where the row names the domain. "Extracted" means that erramp ran
from its extracted layout with wire capacitance while the other blocks ran from schematics, which
is the case for every bench of the whole regulator. "Schematic" means that the row's bench ran on
schematic blocks alone. "Model" figures come from the Verilog-A model (doc/model.rst).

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

@LIMITS@
