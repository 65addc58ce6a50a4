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
holds stage1, stage2, Cm1 and Cm2.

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

## Results

| Row | Limit | Worst | At | From | Status |
|---|---|---|---|---|---|
| dc_error | at most 36 mV | 13.60 mV | ss_cold, 1.5 V, mismatch sample 17 of 30 | schematic | met |
| phase_margin | at least 45 deg | 61.6 deg | ff_cold, 0.1 mA | schematic | met |
| psrr_10k | at least 40 dB | 46.1 dB | ss_hot, 5 mA | schematic | met |
| dropout | at most 250 mV | 106.8 mV | ss_hot, 5 mA | schematic | met |
| undershoot | at most 150 mV | 52.9 mV | ss_cold | schematic | met |
| startup_settle | at most 20 us | 11.04 us | ss_cold, 5 mA | schematic | met |
| startup_peak | at most 1.32 V | 1.201 V | ss_hot, 0.1 mA | schematic | met |
| iq | at most 100 uA | 79.6 uA | tt, 1.8 V | schematic | met |
| psrr_100k (stretch) | at least 25 dB | 39.9 dB | ss_cold, 5 mA | schematic | met |
| function_tt | at least 40 dB | 49.4 dB | tt | schematic | met |
| function | at most 60 mV | 3.77 mV | ff_cold | schematic | met |
| stability_noload | at least 45 deg | 58.6 deg | ff_cold, no load | schematic | met |
| bias_startup | at most 5 us | 0.238 us | ss_cold | schematic | met |
| model_match | at most 3 dB | none | | model not built | pending |
| gmf1_ratio (own) | 0.9 to 1.1 | 1.004 | ff_cold | schematic | met |
| gmf2_ratio (own) | 0.9 to 1.1 | 1.083 | ss_cold | schematic | met |
| ioff_ua (own) | at most 1 uA | 0.014 uA | ss_hot | schematic | met |
| iref_off_na (own) | at most 10 nA | 0.0023 nA | ss_hot | schematic | met |
| stability_domain (own) | at least 45 deg | -75.0 deg | ff_cold, 417 pF, no load | schematic | unmet, pending |

Every figure above comes from the schematics (no block is drawn yet) in the sign-off run
full3 (`signoff run signoff/icereg.toml -j 7`, 12.2 minutes), the worst over the corners tt,
ss_hot, ss_cold and ff_cold and over each row's load and supply points. stability_domain is
an own row that puts 417 pF on VOUT, the capacitance that a domain drawing 5 mA at 10 MHz
switches each cycle. It fails, and it stays on the pending list until the loop is resized
for it (see the design review, case S1). In this revision the loop is stable with no load up
to about 50 pF of domain capacitance at tt (50.7 deg at 50 pF, 38.9 deg at 60 pF, loop
bench, schematic, run cdom_tt), so this revision can supply only a domain that brings at
most that much.

The EN-low operating point of ldstep, startup, iq and func converges only
through ngspice's transient fallback at some corners (mostly the cold ones,
and ldstep at tt), and sign-off notes this. In every one of those runs of
full3 the log shows the off state: VOUT within 0.2 mV of 0 V, and PG and VBP
at VIN.

The function benches need their own simulator tolerances to run through
(the note "Function benches stopped in the transient" tells why and what
was tried), so a change to any block can stop them again.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics: bias, ssref, stage1, stage2, erramp, pass, fbdiv, cout |
| spice/ | the hand-written top level (icereg, and icereg_open with FBDIV and FB apart for loop injection) |
| benches/ | one plain ngspice deck per bench, and the kit logic cells of the function benches |
| measure/ | Tcl scripts for the figures a deck can't measure itself (loop gain, settling, one tone) |
| tests/ | tcltest tests of the measurement scripts, with their generated inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked copy of the specification's rows, the pending list |
| doc/ | the design review and the notes on design failures |

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| xschem | netlists of the leaf cells |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| GNU make | builds and runs everything |
| IHP SG13G2 kit | under PDK_ROOT (ihp-sg13g2), models, xschem symbols and standard cells |

`.ci/install` installs make, Tcl, xschem, ngspice and git from Debian's packages where they
are missing, and stops if signoff or the kit is not present.

## Commands

    make bench    # the main job: every bench at typical, figures printed
    make test     # the test command: netlists, Tcl tests, signoff run, the pending list

`make test` ends with a line `N passed, N failed` that counts its steps. `signoff run` ends
with SIGNOFF OPEN while rows of the specification are still unmet, each of them listed in
signoff/pending with its reason; that list is printed at the end of every run.
