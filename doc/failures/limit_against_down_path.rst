Current limit pushed up by the down path
========================================

Failure
-------
With the error-driven down path in stage 2, the overload bench at tt drew 43 mA from the
pulled output, and after the release VOUT rose to 1.46 V (scratch runs, schematic, not kept).

Cause
-----
Through a whole overload FB is far below its window, so the down path sinks up to 60 times
its tail from PG, several hundred uA. The limit's 4 um pull-up had to win against that, which
it did only with its replica far above the reference.

Fix
---
The limit's pull-up is 20 um wide. The same runs limit at 24.7 mA at tt, 30 mA at ss_hot,
14 mA at ss_cold and 24 mA at ff_cold.
