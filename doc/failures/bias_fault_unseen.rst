The bias start-up fault gave no figure
======================================

Failure
-------
With the planted fault (the beta multiplier's start-up branch left open), the biasup
post stopped with an error instead of a figure, so the fault was counted as not caught
(sign-off run before this fix). In the same runs the current sat at zero and the
settling script could either refuse a relative band around zero or find it settled.

Cause
-----
The bench measured settling against the end of its own record. A bias that never
starts has a record that ends where it began, so there was nothing to settle to.

Fix
---
biasup first solves the started operating point, led there by a nodeset, and writes
every record relative to that current; the settling script measures against 1 and,
with -unsettled bound, prints the record's length after the start as a lower bound
when the current never enters the band. With the fault applied to a copy, start_us is
20 us at ss_cold and 10 us at tt (at most 5 us), and without it 0.16 to 0.24 us over
the four corners (`signoff sim signoff/icereg.toml biasup`, schematic).
