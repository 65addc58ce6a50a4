* icereg top level: capacitor-less 1.2 V regulator

* The core has the feedback path, the replica path and the clamp tap apart, so that the loop benches can
* break them for injection; the wrappers below close what they do not break.
.subckt icereg_core VIN VOUT VSS VREF EN FBDIV FB ISNSP ISNS2 TAPDIV TAP SHUNT
xbias VIN VSS EN VBP VBN ENI ENB RDY bias
xssref VIN VSS ENI RDY VREF VREFF ssref
xamp VIN VSS VBP VBN ENB RDY VREFF FB PG VOUT ISNS1 ISNS2 ENI PGMAX erramp
xpass VIN VSS PG VOUT ISNS1 ISNSP ILIM PGMAX pass
xlimit VIN VSS VBP VBN PG ILIM ilimit
xbleed VIN VSS VBN VBP ENI RDY VOUT ISNS1 ISNS2 HELP bleed
xdiv VOUT FBDIV TAPDIV VSS fbdiv
xclamp VIN VSS VBP VBN ENI ENB VREFF TAP SHUNT HELP clamp
xcout VOUT VSS cout

* wire loads: PG runs the length of the pass device, VOUT across the array, the replica
* drains and the clamp reference from the pass array to the amplifier
xwpg PG VSS cparasitic C=40f
xwout VOUT VSS cparasitic C=50f
xwisns1 ISNS1 VSS cparasitic C=20f
xwisns2 ISNS2 VSS cparasitic C=20f
xwpgmax PGMAX VSS cparasitic C=20f
.ends icereg_core

* regulator
.subckt icereg VIN VOUT VSS VREF EN
xcore VIN VOUT VSS VREF EN FB FB ISNS2 ISNS2 TAP TAP VOUT icereg_core
.ends icereg

* divider tap (FBDIV) and amplifier input (FB) apart, for loop injection
.subckt icereg_open VIN VOUT VSS VREF EN FBDIV FB
xcore VIN VOUT VSS VREF EN FBDIV FB ISNS2 ISNS2 TAP TAP VOUT icereg_core
.ends icereg_open

* replica drain (ISNSP) and adaptive sink input (ISNS2) apart, for the replica loop
.subckt icereg_replica VIN VOUT VSS VREF EN ISNSP ISNS2
xcore VIN VOUT VSS VREF EN FB FB ISNSP ISNS2 TAP TAP VOUT icereg_core
.ends icereg_replica

* clamp tap on the divider (TAPDIV) and the overshoot clamp's input (TAP) apart, for its loop,
* and the clamp's shunt drain (SHUNT) brought out, so that its current can be read
.subckt icereg_clamp VIN VOUT VSS VREF EN TAPDIV TAP SHUNT
xcore VIN VOUT VSS VREF EN FB FB ISNS2 ISNS2 TAPDIV TAP SHUNT icereg_core
.ends icereg_clamp
