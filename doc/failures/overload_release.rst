Output ran to VIN after an overload
===================================

Failure
-------
Pulled to 0.6 V through 10 ohm for 5 us, the output drew 40 mA with PG at 0, and on
release it rose to 1.5 V at ss_cold and 1.79 V at ff_cold before the loop caught it
(overload bench, schematic scratch runs, not kept).

Cause
-----
Nothing limited the pass current, so the loop drove PG to VSS while the output was
held low. On release, 40 mA charges 1 nF at 40 V/us, and PG has to travel about
1 V before the pass device lets go.

Fix
---
An output current limit (cell ilimit): a 1:1000 replica against a reference of 20
bias units lifts PG once the pass current passes 13 mA at ss_cold (26 mA at
ss_hot), so PG stays near its working range. The peak after release is 1.26 V at
ss_cold and 1.29 V at ff_cold, and the output is back within 1% in 18 us or less.
The limit follows the bias current, so at ss_hot it is twice as high and the peak
there reaches 1.49 V; the own overload rows are held at ff_cold and ss_cold only,
as the case was stated, and ss_hot is not covered by a row.
