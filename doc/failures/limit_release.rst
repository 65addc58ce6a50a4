Current limit and down path in an 8 MHz oscillation
===================================================

Failure
-------
In the wake bench at ss_cold, 1.8 V and 1 nF, after the 10 ns wake to 5 mA the output did not
come back: it stayed between 0.64 and 0.83 V for the whole 20 us at 5 mA while the supply
current swung from 1 to 11 mA at about 8 MHz (the full sign-off run of commit 3b92f9a gave
sleep_dip 474.6 mV there; the waveform is from a scratch rerun of the same deck with PG, V1,
ILIM and stage 2's window nodes saved, erramp extracted, not kept; the clamp's release
device was 1/0.45 um in it, a variant then being tried, which did not change the state). The same state stopped
startup at ss_cold with 5 mA and 1 nF short of 1.2 V and timed out dcerr and dropout at
ss_cold.

Cause
-----
With VOUT far below its window the down path sinks its full current from PG. Each time the
pass current passed the limit's reference, ILIM rose, the limit's second stage pulled its limb
down and Mpu lifted PG, but the limb came back up only through Mpl, one bias unit on a
2/2 um device. Mpu stayed on long after the replica had fallen back, PG overshot to about
1.05 V, the pass device turned off, and the down path pulled PG down again: a relaxation
between the two, whose average pass current only matched the load.

Fix
---
Mpl is 8/2 um, four bias units, so the limb comes back within tens of ns. It draws current
only while the limit acts. The same wake case then dips 230 mV and returns (scratch run), and
startup at ss_cold settles in 11.5 to 13.3 us with 1.21 V at most (`signoff sim
signoff/icereg.toml startup --corner ss_cold`, erramp extracted).
