Function benches stopped in the transient
=========================================

Failure
-------
The func bench stopped with "timestep too small" at node vin at ss_cold
(5.42 us, while VOUT ramped up; run f_ss, schematic). The other corners
finished only with extra options, and which corner failed changed from one
option set to the next.

Causes
------
There were two. The steady part of the bench load was written as ``i =
{iload - icells}*tanh(v(vout)/50m)``, and ngspice evaluated it as ``iload -
icells*tanh(...)``: the printed source current was 5.002 mA at VOUT = -2.06
V, a constant 5 mA sink that does not fold back. With EN low the regulator
is off, so the operating point put VOUT at -1.85 to -2.06 V, held there only
by the erramp's drain diodes to the substrate, and start-up began from
there. We found this with operating points that left out the logic, the sink
or both, and by printing the source's current (runs oE to oI, copies of the
ss_cold func deck).

With the sink fixed, the runs still stopped, mostly at clock edges (0.3 to
0.5 ns into the 1 ns edge of the bench clock) and sometimes during start-up
while VOUT ramped up (it was at 0.59 V at the one such stop we looked at,
run w_ff at ff_cold). ngspice names the first node in its order that fails
the convergence test, and vin comes early in that order. With the logic
instance moved to the top of the deck, the same kind of stop named the clock
buffer's internal node (xlogic.xclockbuf.net1). A run with one flip-flop, or
with only the clock buffer and the inverters, went through, and one with
both flip-flops stopped. The stops move with any change of tolerance, node
order or pivoting, so we could not tie them to one device.

Tried
-----
Each of these left at least one corner of func, or functt at tt, stopped:
1e12 ohm shunt alone, itl4=100, vntol=1e-5, gmin=1e-10, reltol=1e-3, abstol
and chgtol alone, trtol=1 alone, maxord=1, bypass=0, pivrel=0.1 and
pivrel=1, the KLU solver, method=trap, 2 fF wire loads on every net of the
logic, 10 pF on vin, 1 ohm of supply resistance, a second kit inverter pair
driving the clock, 0.2 ns and 3 ns clock edges, and the second flip-flop on
the inverted clock.

Fix
---
func and functt write the sink as ``i = (iload -
icells)*tanh(v(vout)/50m)``, with the parameters bare and in parentheses.
The EN-low operating point then has VOUT at 32 pV (ss_cold, run oI).

func sets abstol=1e-10, chgtol=1e-15 and trtol=1, and with these it ran
through at all four corners (schematic, runs func4_tt, func4_ss_cold,
func4_ss_hot and func4_ff_cold). With trtol=1, functt had not finished after
20 minutes (run functt4_tt), so functt sets rshunt=1e12, abstol=1e-10 and
chgtol=1e-15 instead, and ran through at tt in 12.4 minutes (run F1, 49.41
dB). The circuit is unchanged. These settings are what made the present
netlists run, not a cure, so a change to any block can bring the stop back.
func prints no figure when its transient stops before 33 us, and functt's
tone script fails when the record ends before its window does.

With erramp drawn and extracted and the V1 clamp fed from VIN, func stopped again at
ss_hot with 1 nF, at 16.07 us, on the rising edge of the eighth domain pulse ("timestep
too small", node vin; sign-off run of this revision). A 1e12 ohm shunt on every node,
as functt has, let it run through at all four corners, with the output within 8.5 to
9.2 mV of 1.2 V (copies of the sign-off's func decks with the option added, scratch
runs, not kept). gmin=1e-11, a 1 ns largest step or reltol=5e-5 each also ran through
at ss_hot; maxord=2 did not.

Clock edges, seen in functt
---------------------------
functt took 30 minutes at tt, and about half of its 500 000 time points sat in the first
5 ns after a clock edge, where chgtol=1e-15 held the step near 5 ps. With a looser
chgtol it stopped again, each time 0.3 to 0.9 ns into a clock edge. We ran such a
stopped copy with floating-point traps: the first invalid operation was a square root of
a negative number inside PSP, for the clock inverter of a flip-flop (xdivide.xn2), in an
iteration that had already put its drain at -3.9e8 V. A long step across the point where
the clock buffer starts to switch (40 ps and more in the runs that stopped) lets the
Newton iterations run away. From then on every node is NaN and each retry with a shorter
step fails the same way, so node vin is only the first node ngspice checks.

functt now sets chgtol=1e-12 and has a source with no load (Vpace) whose corners are
breakpoints at 0.3, 0.4, 0.5, 0.6, 0.75 and 0.95 ns into each clock edge. After each one
ngspice restarts with a tenth of the step, so the switching does not fall inside a long
one. Without such breakpoints, chgtol from 1e-14 to 1e-12 stopped in all five full runs,
between 6.6 and 67 us. Corners 0.25 ns apart in the clock itself did not help (stops at
0.3 and 59 us), and breakpoints from 0.25 to 0.55 ns only left one stop at 42.45 us, 0.9
ns into an edge. The pulses of the domain are worked out from the time, so they set no
breakpoints, and the 1 ns largest step resolves their edges. functt runs in under 10
minutes at tt with 48.36 dB (48.42 dB before), and the no-ripple run leaves 0.03 uV in
the 10 kHz bin. func takes the same breakpoints with chgtol=1e-13 and keeps its pulse
source. It ran in 8 minutes a corner and now takes 3 to 3.5, with vout_dev_mv 0.2 to 0.4
mV higher; chgtol=1e-12 took 2.5 minutes but moved it by up to 0.9 mV (ff_cold). Like
the settings above, these are what make the present netlists run: a change to a block or
to the domain can bring the stop back.

Start-up with Mk, KLU solver
----------------------------
When the bleed took Mk (a 1/16 um PMOS holding the help's mirror gate at VIN), the func
run at tt stopped with a time step too small at VIN, 1.96 us in, in start-up (CI run of
commit d9b54c7). Without Mk the same deck ran through in 10 minutes alone (2.0 GHz) with
vout_dev_mv 9.377 mV, and so did Mk at 1/8 um or a 100 Mohm resistor in its place, past
the point where it had stopped (scratch runs cut short): the stop depends on the step
sequence, not on what Mk does. func now sets ngspice's KLU solver, with which the tt run
with Mk ran through in 9 minutes with the same 9.377 mV, and
`signoff sim signoff/icereg.toml func` ran every corner through (9.2 to 10.8 mV). functt
takes it too.
