Start-up settled late at ss_cold
================================

Failure
-------
With erramp extracted, startup_settle was 21.3 us at ss_cold with 0.1 mA (at most 20 us)
in the sign-off run before this fix; at the other corners it was within 16 us.

Cause
-----
Stage 1's fixed tail floor came from Mt at 2/4 um, half a bias unit. At light load the
replica adds almost nothing, so gm1 and the crossing rest on that floor once the
start-up help has gone, and at the slow corner the loop followed the help's release
too slowly to be within 1% in time.

Fix
---
Mt is 3/4 um, three quarters of a unit. A whole unit (4/4 um) settled in 13.6 us but
put gm1 at 15.5 uS at ff_cold, over erramp's own row (at most 14 uS); at 3/4 um the
settling is 13.7 us at ss_cold extracted and gm1 is 7.37, 9.90 and 12.63 uS at
ss_hot, tt and ff_cold (`signoff run signoff/erramp.toml`, extracted).
