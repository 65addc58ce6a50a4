# icereg

icereg is a capacitor-less 1.2 V low-dropout regulator for the always-on digital domain of a
power-management chip, on IHP SG13G2. It takes 1.5 to 1.8 V from the buck output and delivers
0.1 to 5 mA at 1.2 V, with only an on-chip cmim capacitor on its output. The loop has three
stages with nested Gm-C compensation (NGCC), and the sg13_hv PMOS pass device is the third stage.
Every device on a node tied to VIN is sg13_hv.

```
 VIN 1.5..1.8 V ─────────┬──────────────┬──────────────┬────────────┐
                         │              │              │            │
 EN ──► bias ──VBP,VBN──►├─ stage1 ─V1─►├─ stage2 ─PG─►├─ pass ─────┴──► VOUT 1.2 V
        ENI,ENB,RDY      │  gm1, gmf1   │  gm2, gmf2   │  gm3       │
 VREF ─► ssref ─VREFF───►│              │              │            ├── cout
                         │              └───── Cm1 ────┼────────────┤
                   FB ──►┘                             └─── Cm2 ────┤
                    ▲                                               │
                    └──────────────── fbdiv (1:1) ◄─────────────────┘
```

gmf1 (from FB) and gmf2 (from V1) feed forward onto VOUT and cancel the right-half-plane zeros
of the nested Miller loop, so each is taken from the devices of the path it matches. erramp
holds stage1, stage2, Cm1 and Cm2, and is the one block drawn so far. Two 1:N replicas among
the pass device's fingers make the stages' bias follow the load: ISNS1 (I_pass/200) feeds
stage 1's tail and ISNS2 (I_pass/333) a limited sink on PG in stage 2, each above a small fixed
floor. The ISNS2 replica's gate follows PG through a low-pass of about 4 us, so that the sink
follows the load but does not drive PG further within a load step. bleed holds the pass floor
of 50 uA with the divider and gives the start-up help while the soft start runs; ilimit lifts
PG once a 1:1000 replica passes 20 bias units.

For large signals stage 2 has an error window: a PMOS pair on FB against VREFF starts a down
path on PG once FB is about 19 mV below VREFF (38 mV at VOUT, tt) and an up path once it is as
far above, each growing with the error and ending with it. PG's upper limit is the gate of a
diode-connected 1:50 replica of the pass device carrying a quarter of a bias unit: the loop
then never turns the pass device below about half of its 50 uA floor, which keeps the limit
clear of the no-load point with the comparator's offset. clamp is the overshoot clamp on VOUT: a
700/0.45 um shunt driven by a linear OTA and a push comparator on a tap of fbdiv (17/36)
against VREFF, so that it conducts above about 1.27 V; it stands at about 3 uA at the DC
maximum and is held off while the start-up help runs.

The datasheet, doc/datasheet.rst, gives the design in a page, the pins, the operating
conditions and every row's figures with the run that made them.

## Pins

| Pin | Range | Function |
|---|---|---|
| VIN | 1.5 to 1.8 V | supply |
| VOUT | 1.2 V, 0 to 5 mA | regulated output |
| VREF | 0.6 V | reference input, draws no DC current in either state |
| EN | low below 0.3 V, high from 1.0 V to VIN | enable |
| VSS | 0 V | ground |

With EN low every bias current is off, PG is held at VIN and VREFF is discharged, so the
output floats and the supply current is leakage. When EN rises the bias starts, and once RDY
shows its current is up VREFF ramps and VOUT follows at twice VREFF.

## The domain

icereg supplies a logic domain that brings 0 to 1 nF of its own capacitance to VOUT (quiet
gates, wells, decoupling), on top of COUT; every row that depends on the load's capacitance
holds at both ends of that window. A domain drawing I at clock f moves I/f of charge each
cycle, and within the cycle that charge comes from the domain's capacitance alone, so the
per-cycle droop is I/(f·C_dom): the nominal domain's 2.5 mA of pulses at 100 MHz into 1 nF
is 25 mV, and a domain team checks its own clock and decoupling against this formula.

## Results

Sign-off run of commit 557daa4 (`signoff run signoff/icereg.toml` within `.ci/run` on a clean
clone, times under Tests; the planted faults were caught), except dc_error: in that run four of
its 240 runs ran out of their time, so its figure is from the CI run of commit d9b54c7, whose
circuit is the same (only the function benches' solver and the budgets differ). Every locked
row at the corners tt, ss_hot,
ss_cold and ff_cold, at 0 and 1 nF where the lock says so, dc_error over 30 mismatch samples
at 1.5 and 1.8 V. erramp runs from its extracted layout
(devices and wire capacitance, no wire resistance); bias, ssref, pass, bleed, ilimit, fbdiv,
cout and clamp are not drawn and run from their schematics. "Netlist" says which: "erramp
extracted" marks the rows whose figure comes from a bench that simulates the whole regulator,
which is every row except bias_startup (the bias block alone), the two gmf ratios (stage1 and
stage2 from their schematics) and clamp_standing (the clamp with bias, ssref, fbdiv and cout).
The Target column is the architecture's budget, which is what we aim at; the limit is the
specification's.

| Row | Limit | Target | Worst | At | Netlist | Status |
|---|---|---|---|---|---|---|
| dc_error | at most 36 mV | at most 28 mV | 8.16 mV | ss_hot, 1.8 V, sample 10 of 30 | erramp extracted | met (d9b54c7) |
| phase_margin | at least 45 deg | at least 55 deg | 49.3 deg | ff_cold, 5 mA, 1 nF | erramp extracted | met (under target) |
| psrr_10k | at least 40 dB | at least 46 dB | 46.5 dB | ss_hot, 5 mA, 0 nF | erramp extracted | met |
| dropout | at most 250 mV | at most 200 mV | 96.8 mV | ss_cold, 5 mA | erramp extracted | met |
| undershoot | at most 150 mV | at most 120 mV | 107.2 mV | ss_hot, 1 nF | erramp extracted | met |
| startup_settle | at most 20 us | at most 15 us | 11.3 us | ss_cold, 0.1 mA, 1 nF | erramp extracted | met |
| startup_peak | at most 1.32 V | at most 1.26 V | 1.214 V | ss_cold, 0.1 mA, 0 nF | erramp extracted | met |
| iq | at most 100 uA | at most 90 uA | 80.4 uA | tt, 1.8 V | erramp extracted | met |
| psrr_100k (stretch) | at least 25 dB | at least 28 dB | 28.4 dB | ss_hot, 5 mA, 1 nF | erramp extracted | met |
| function_tt | at least 40 dB | | 48.3 dB | tt, nominal domain | erramp extracted | met |
| function | at most 60 mV | | 10.8 mV | ss_hot, nominal domain | erramp extracted | met |
| stability_noload | at least 45 deg | at least 55 deg | 52.4 deg | ff_cold, no load, 1 nF | erramp extracted | met (under target) |
| bias_startup | at most 5 us | at most 3 us | 0.238 us | ss_cold | schematic | met |
| model_match | at most 3 dB | | 0.050 dB | ss_hot, 5 mA, 1 nF | model against erramp extracted | met |
| gmf1_ratio (own) | 0.9 to 1.1 | | 0.981 | ss_hot, 5 mA bias point | schematic of stage1 | met |
| gmf2_ratio (own) | 0.9 to 1.1 | | 0.959 | ff_cold, light-load bias point | schematic of stage2 | met |
| model_gmf1_ratio (own) | 0.9 to 1.1 | | 0.981 | ss_hot | model from erramp extracted | met |
| model_gmf2_ratio (own) | 0.9 to 1.1 | | 0.977 | ff_cold | model from erramp extracted | met |
| replica_loop (own) | at most -6 dB | | -33.9 dB | ff_cold, 1 mA, 1 nF | erramp extracted | met |
| overload_recovery (own) | at most 20 us | | 18.8 us | ff_cold | erramp extracted | met |
| overload_peak (own) | at most 1.32 V | | 1.395 V | ss_hot | erramp extracted | missed, pending |
| startup_ramp (own) | at most 100 mV | at most 100 mV | 91.1 mV | tt, 0.1 mA, 1 nF | erramp extracted | met |
| startup_settle_tt_hot (own) | at most 20 us | at most 15 us | 6.77 us | tt devices, 125 C, 1.8 V, 0.1 mA, 1 nF | erramp extracted | met |
| undershoot_full_supply (own) | at most 150 mV | at most 120 mV | 89.6 mV | ss devices, 27 C, 1.8 V, 1 nF | erramp extracted | met |
| undershoot_release (own) | at most 150 mV | | 91.1 mV | ss_hot, 1 nF | erramp extracted | met |
| step_peak (own) | at most 150 mV | at most 120 mV | 67.3 mV | ss_hot, 0 nF | erramp extracted | met |
| overshoot_release (own) | at most 150 mV | at most 120 mV | 58.3 mV | ss_hot, 0 nF | erramp extracted | met |
| full_undershoot (own) | at most 150 mV | at most 120 mV | 143.3 mV | ss_hot, 0 nF | erramp extracted | met (over target) |
| full_step_peak (own) | at most 150 mV | at most 120 mV | 67.4 mV | ss_hot, 0 nF | erramp extracted | met |
| full_overshoot (own) | at most 150 mV | at most 120 mV | 118.0 mV | ss_hot, 0 nF | erramp extracted | met |
| full_release (own) | at most 150 mV | at most 120 mV | 87.1 mV | ss_hot, 0 nF | erramp extracted | met |
| ldstep_vout_max (own) | at most 1.32 V | at most 1.30 V | 1.313 V | ss_hot, 0 nF | erramp extracted | met (over target) |
| wake_vout_max (own) | at most 1.32 V | at most 1.30 V | 1.344 V | ss_hot, 1.5 V, 1 nF, 10 ns | erramp extracted | missed, pending |
| wake_vout_max_slow (own) | at most 1.32 V | at most 1.30 V | 1.272 V | ss_hot, 1.5 V, 0 nF, 1 us | erramp extracted | met |
| sleep_dip (own) | at most 150 mV | | 134.2 mV | tt, 1.8 V, 1 nF | erramp extracted | met |
| clamp_margin (own) | at least 45 deg | | 59.1 deg | ff_cold, 0.1 mA in the shunt, 1 nF | erramp extracted | met |
| clamp_standing (own) | at most 5 uA | | 3.07 uA | tt, sample 20 of 30 | schematic | met |
| ioff_ua (own) | at most 1 uA | at most 1 uA | 0.458 uA | ss_hot | erramp extracted | met |
| iref_off_na (own) | at most 10 nA | | 0.0023 nA | ss_hot | erramp extracted | met |

Every row of the specification is met at the four corners, and the undershoot row also at
1.8 V with slow and typical devices at -40 and 27 C (undershoot_full_supply). The own ceiling
rows wake_vout_max and overload_peak are missed and pending (note "Output ceiling after fast
releases"); the 10 ns wake's dip, 203 to 295 mV, is printed by the wake bench
and held to no row, as the specification's design-review paragraph and the architecture leave
it to the boost mode. No 0 to 5 mA step with a 1 us edge, at either supply, takes the supply
current near the current limit (at most 5.8 mA in scratch runs at 1.8 V over tt, ss and ff
devices at -40, 27 and 125 C, note "Adaptive sink ran the pass current past the load"); the
10 ns wake still does at some corners, through the overshoot clamp's slow release (pending:
clamp_release). The model bench in the same run: rejection at 10 kHz within 0.050 dB of the
transistors at 5 mA and within 1.13 dB at 0.1 mA, undershoot on the model within 2.6 to 5.4% of
the ldstep bench's, the feedforward ratios 0.977 to 1.017 (doc/model.rst).

The loop crossing and margin at every point of the loop bench, same run:

| Corner | No load | 0.1 mA | 1 mA | 5 mA |
|---|---|---|---|---|
| tt | 51 to 59 kHz, 55.7 deg | 74 to 81 kHz, 58.7 deg | 229 to 242 kHz, 55.0 deg | 611 to 644 kHz, 52.4 deg |
| ss_hot | 43 to 50 kHz, 56.2 deg | 58 to 63 kHz, 59.9 deg | 166 to 175 kHz, 56.8 deg | 420 to 437 kHz, 53.0 deg |
| ss_cold | 35 to 38 kHz, 59.7 deg | 61 to 65 kHz, 59.3 deg | 221 to 231 kHz, 55.9 deg | 459 to 473 kHz, 59.7 deg |
| ff_cold | 72 to 84 kHz, 52.4 deg | 103 to 114 kHz, 55.8 deg | 311 to 333 kHz, 51.7 deg | 818 to 872 kHz, 49.3 deg |

Each cell gives the range of the crossing over 0 and 1 nF and the lower of the two margins.
The budget's crossings hold: 35 kHz at the floor and 459 kHz at 5 mA at ss_cold (targets at
least 20 and 150 kHz). The budget's 55 degrees are missed at 5 mA at tt, ss_hot and ff_cold,
and at 1 mA and with no load at ff_cold (49.3 to 53.0 deg): stage 2's old edge-driven paths
gave the loop some phase lead, and since the adaptive sink follows the pass current through a
low-pass its feedback no longer reaches the crossing (the specification's 45 degrees hold).

erramp's own configuration (`signoff run signoff/erramp.toml`, kind analog, on the drawn
layout) passes: DRC clean, LVS against the schematic, wire capacitance extracted, the row gm1
within its 4 to 14 uS, the planted layout fault caught by LVS, and an area of 64142 um2 (222
by 298.5 um). The own measure of the kit rules LU.b and wide-metal spacing on the same layout
(`make kitrules`) passes; its figures are printed by that target.

functt, the one long transient (a whole 10 kHz ripple period with the nominal domain switching,
1 nF, the kit's logic cells, erramp extracted), took 30 minutes 22 seconds at tt with
psrr_10k_db 48.418 dB before this revision's change to it and about 9.5 minutes with 48.363 dB
after it (`signoff sim signoff/icereg.toml functt --corner tt`, runs of the change, not kept):
the pulses' shape is worked out from the time, so its 42 000 corners are no longer
breakpoints, and a few breakpoints at each clock edge replace the charge tolerance of 1e-15
that held every step in the logic near 5 ps. In the sign-off run of commit 557daa4 (KLU
solver) it gives 48.30 dB. The no-ripple run of the same bench (`--at ripple=0`) holds
0.031 uV in the output's 10 kHz bin, so the window holds no switch-on.

The crossings (slow and cold, fast and hot at low supply, and each device corner against the
other passives' corner) are run by `make crossings` outside CI; its record, Crossings, is in
doc/, and its misses are listed in signoff/pending under keys that start with crossing_.

Many benches reach their enabled operating point only through ngspice's transient fallback
(optran from power-up), and sign-off notes this for dcerr, loop, startup, clamploop, replica
and iq; each of those decks prints VOUT and the supply current of the point it reached, and
the figures above come from points at 1.2 V.

The function benches need their own simulator tolerances to run through (the note "Function
benches stopped in the transient" tells why and what was tried), so a change to any block can
stop them again; at ss_cold with 1 nF func needed steps of at most 2 ns in this revision, and
both take ngspice's KLU solver since the start-up help's Mk (func stopped in start-up at tt
without it).

## Tests

`.ci/run` is the test command (`make test`): it builds the netlists and erramp's layout from
source, runs the kit-rule measure and the Tcl tests, runs `signoff run` on both configurations
and prints signoff/pending; its last line counts the steps, 'N passed, N failed'. Its time on
a clean clone is recorded here after each run of it.

`time .ci/run` on a clean clone of commit b05b6cb with an empty HOME, 8 cores: 36 minutes 44
seconds wall, 178 CPU-minutes of user time and 0.8 of system time, against the 30 minutes and
150 CPU-minutes the specification aims at, and it failed: functt had not ended within its
15 minutes, so function_tt gave no value (the other rows stood as in the README's table, the
open ones listed in signoff/pending). The longest benches there were functt at tt (over 15
minutes among the other runs, about 9.5 alone) and the model bench at ff_cold (about 13 minutes,
once for the rows and once for the planted fault erramp_gmf2_half, which it caught): at
ff_cold every analysis of its block decks falls back to ngspice's transient operating point.
The planted faults took 14 minutes of the run. functt's time-out is now 25 minutes.

`time .ci/run` on a clean clone of commit 59030da with an empty HOME, 8 cores: 37 minutes 43
seconds wall, 186 CPU-minutes of user time and 0.8 of system time; it passed, '6 passed, 0
failed', with icereg's sign-off OPEN on the rows listed in signoff/pending and erramp's SIGNOFF
PASS. functt took 16.3 minutes in it, the longest bench, and the model bench at ff_cold about
13 minutes, twice. The 30 minutes and 150 CPU-minutes are not met yet; on a 2-core machine the
whole run would take several times as long.

`time .ci/run` on a clean clone of commit d9b54c7 with an empty HOME, 8 cores of a 2.0 GHz
Xeon: 43 minutes 40 seconds wall, 287 CPU-minutes of user time and 1.6 of system time; it
failed, '5 passed, 1 failed': func stopped in start-up at tt with a time step too small, and
functt, func at the other corners, overload at tt and ff_cold and clamploop at ss_cold ran out
of their time. Runs on that machine take about three times as long as the budgets assumed, so
the budgets now follow its run times (the comments beside them in signoff/icereg.toml).

`time .ci/run` on a clean clone of commit 557daa4 with an empty HOME, the same machine: 58
minutes 15 seconds wall, 332 CPU-minutes of user time and 1.7 of system time; it failed, '5
passed, 1 failed': every row gave its figure except dc_error, where four ss_cold samples at
1.5 V ran out of their 2 minutes (runs took up to 2 minutes there); the other failures are the
rows in signoff/pending. functt took about 36 minutes in it. dcerr's budget is now 5 minutes
and ldstep's 8; CI has not been run on that change. The 30 minutes and 150 CPU-minutes are
far from met on this machine.

## The model

model/icereg.va is a Verilog-A model of the regulator for records too long for transistors
(doc/model.rst). It carries the three stages with their limits and poles, Cm1 and Cm2, the
feedforward copies, the divider, the output node with COUT and the domain, the bias that
follows the load, and the supply paths into VREFF, FB, V1, PG and VOUT. The model bench
(`signoff sim signoff/icereg.toml model`) takes its parameters from block runs at the same
corner every time it runs, compiles the model with OpenVAF, and compares it with the
transistors on rejection at 10 kHz (row model_match) and on the load step's undershoot.
`make records` runs the rejection sweep from 10 Hz to 10 MHz at every corner and the
digital load profiles on the model, and writes doc/records.rst.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics: bias, ssref, stage1, stage2, erramp, pass, bleed, ilimit, fbdiv, cout, clamp |
| spice/ | the hand-written top level (icereg; icereg_open with FBDIV and FB apart for loop injection; icereg_replica with the ISNS2 path apart) |
| benches/ | one plain ngspice deck per bench, erramp's block bench, and the kit logic cells of the function benches |
| layout/ | erramp's layout as one Magic Tcl script from the kit's device generators, and the script that draws its picture |
| model/ | the Verilog-A model of the regulator |
| measure/ | Tcl scripts for the figures a deck can't measure itself (loop gain, settling, one tone), the model bench and its parameter split, and the own measure of the kit rules LU.b and wide-metal spacing |
| records/ | the script behind `make records`, the long rejection sweeps and load profiles on the model |
| tests/ | tcltest tests of the measurement scripts (inputs generated in tests/cases, small layouts built inside the kit-rule test) and the planted faults as patches |
| signoff/ | the sign-off configurations (icereg, kind models; erramp, kind analog), the locked copy of the specification's rows, the pending list |
| crossings/ | the crossing corners and the script behind `make crossings` |
| doc/ | the datasheet, the model's description and records, the design review, the notes on design failures, the crossings record, the plots and the script that draws them (doc/plots) |

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| xschem | netlists of the leaf cells |
| Magic 8.3 | draws erramp from layout/erramp.tcl; signoff uses it for DRC and extraction |
| Netgen | LVS of erramp, run by signoff |
| KLayout (Python module, $PYTHON_EXE) | the layout picture in doc/ |
| OpenVAF | compiles the Verilog-A model in the model bench |
| gnuplot (Debian gnuplot-nox) | the datasheet's plots, `make plots` only, not used in CI |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| GNU make | builds and runs everything |
| IHP SG13G2 kit | under PDK_ROOT (ihp-sg13g2), models, xschem symbols, Magic technology and standard cells |

`.ci/install` installs make, Tcl, xschem, ngspice, Magic, Netgen, KLayout and git from
Debian's packages where they are missing, and stops if signoff, OpenVAF or the kit is not
present.

## Commands

    make bench        # the main job: every bench at typical with the nominal domain, figures printed
    make test         # the test command: netlists, layout, kit rules, Tcl tests, signoff run, the pending list
    make signoff      # signoff run on each configuration, then the pending list
    make layout       # erramp's GDS from its Magic script, in build/layout
    make kitrules     # the own measure of LU.b and wide-metal spacing on the drawn erramp
    make crossings    # each block's shortest bench at the crossings, outside CI; writes the record in doc/
    make doc/erramp_layout.png   # the layout picture, with $PYTHON_EXE's klayout module
    make plots        # the datasheet's plots from typical runs, outside CI (needs gnuplot)
    make records      # rejection sweeps and load profiles on the model, outside CI; writes doc/records.rst

`make test` ends with a line `N passed, N failed` that counts its steps. `signoff run` ends
with SIGNOFF OPEN while rows of the specification are still unmet, each of them listed in
signoff/pending with its reason; that list is printed at the end of every run. Only SIGNOFF
PASS is signed off.
