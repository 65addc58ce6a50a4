* icereg top level: capacitor-less 1.2 V regulator

* regulator with the divider tap and the amplifier input apart, for loop injection
.subckt icereg_open VIN VOUT VSS VREF EN FBDIV FB
xbias VIN VSS EN VBP VBN ENI ENB RDY bias
xssref VIN VSS ENI RDY VREF VREFF ssref
xamp VIN VSS VBP VBN ENI VREFF FB PG VOUT erramp
xpass VIN PG VOUT pass
xdiv VOUT FBDIV VSS fbdiv
xcout VOUT VSS cout

* wire loads: PG runs the length of the pass device, VOUT across the array
xwpg PG VSS cparasitic C=20f
xwout VOUT VSS cparasitic C=50f
.ends icereg_open

* regulator
.subckt icereg VIN VOUT VSS VREF EN
xbias VIN VSS EN VBP VBN ENI ENB RDY bias
xssref VIN VSS ENI RDY VREF VREFF ssref
xamp VIN VSS VBP VBN ENI VREFF FB PG VOUT erramp
xpass VIN PG VOUT pass
xdiv VOUT FB VSS fbdiv
xcout VOUT VSS cout

xwpg PG VSS cparasitic C=20f
xwout VOUT VSS cparasitic C=50f
.ends icereg
