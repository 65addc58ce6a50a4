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
