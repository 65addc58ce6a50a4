Behavioural model
=================

model/icereg.va is a Verilog-A model of the whole regulator, compiled by OpenVAF. It has the
pins of the transistor top level (VIN, VOUT, VSS, VREF, EN) and carries the long records that
are too slow on transistors: rejection sweeps over every corner, load and domain, and digital
load profiles of a millisecond and more. It is continuous-time only, because OpenVAF compiles
cross, timer, transition, idtmod and absdelay but gives wrong results with them.

Structure
---------

The model follows the circuit stage by stage. Internal nodes are VREFF, FB, V1 and PG, as in
the transistor netlist.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters
   * - Pass device
     - I_pass = is3 · F((Vsg − vt3)/vs3) · (1 + lambda3 (Vsd − Vsd,q)), with
       F(x) = ln²(1 + e^(x/2)) (EKV)
     - is3, vt3, vs3, lambda3
   * - Stage 1
     - i1 = I_lim · tanh(gm1 (V_FB − V_VREFF − V_os)/I_lim) into V1, behind a pole tau1;
       I_lim is i1up or i1down by the sign
     - gm1, tau1, i1up, i1down at light and full load; go1, c1
   * - Stage 2
     - i2 = is2 · F((V1 − vt2)/vs2) − I_sink into PG, with
       I_sink = isink0 + is4 · F((Vsg − vt4)/vs4)
     - is2, vt2, vs2, isink0, is4, vt4, vs4; go2, cpg
   * - Feedforward
     - gmf1 = kf1 · i1 and gmf2 = kf2 · is2 F(...) sink from VOUT
     - kf1, kf2
   * - Compensation
     - Cm1 between V1 and VOUT, Cm2 between PG and VOUT, and the dynamic boost
       −s·cboost/(1 + s·tauboost) · V_OUT into PG
     - cm1, cm2, cboost, tauboost
   * - Output node
     - COUT, the divider (rtop, rbot), the bleed floor, and {cdom} from the bench
     - cout, rtop, rbot, ifloor, gout
   * - Reference
     - gss from VREF to VREFF, its capacitance, and the pair's gate coupling to VIN, FB and PG
     - gss, crr, crin, crfb, crpg, and cff, cfin, cfr, cfpg at FB
   * - Supply paths
     - conductance and capacitance from VIN into V1, PG and VOUT
     - g1in, c1in, g2in, c2in, g3in, c3in

Bias follows the load as in the circuit. gm1, tau1 and stage 1's limits are interpolated in the
gate-set pass current between the light-load and full-load block runs (tau1 as a rate), the
adaptive sink is its own EKV curve in Vsg, and the replica share of stage 1's balance enters V1
as a1 times the pass current. The light-load offset V_os fades to zero at full load with zero
slope, so that the small-signal model at 5 mA stays exactly as measured.

Where the parameters come from
------------------------------

Nothing is committed as a number. The model bench (`signoff sim signoff/icereg.toml model`)
runs, at the corner it is given, benches/model_blocks.spice at 0.1 mA and at 5 mA. In that deck
the transistor regulator sets the operating point, and a second copy of the core has VREFF, FB,
V1, PG and VOUT held at the same voltages by sources that follow the first. Each node is then
driven in turn at 10 kHz, and the currents in the holding sources are the admittances between
the nodes. PG and VOUT are driven once more at 100 kHz for the boost's pole. The pass device and
its stage-2 replica are run alone at the same bias, FB is swept by ±0.3 V for stage 1's limits,
and V1 is lowered by 0.3 V for the sink current. measure/modelfit.tcl splits every admittance
into the model's own terms and a residual:

- gm1 and tau1 from V1's current when FB is driven, as −gm1/(1 + jω·tau1);
- gm3 and gds3 from the pass device alone, and the EKV pass curve through both operating points
  with the slope gm3 at full load;
- the adaptive sink's mirror gain from its cut-off current and the replica current at both loads,
  and its slope from the replica's own transconductance, since the replica stays saturated when
  the pass device nears triode at 1.5 V;
- stage 2's EKV curve through the two balance points of V1 with the slope gm2;
- Cm2 (with the pass device's gate-drain capacitance) from PG's drive of VOUT, and the boost from
  what VOUT's drive of PG has beyond it;
- each residual conductance and capacitance as what is left of its admittance once the terms
  above are taken out, at each of the two loads. The model interpolates them linearly in the
  pass current. An output conductance that comes out below zero (go2 at light load, where the
  replica split is least exact) is held at zero.

tests/modelfit.test builds a pair of block runs from chosen parameters with the model's own
equations and checks that each comes back.

Agreement with the transistors
------------------------------

The bench prints the model's rejection at 10 kHz, 5 mA and 1 nF beside the transistors' (from
the same deck) and their difference, psrr_10k_err_db, held to at most 3 dB by the model_match
row. It prints the same comparison at 0.1 mA (psrr_10k_light_err_db), which no row holds. It also runs the ldstep bench's deck on transistors and the same step on the model, and
prints both undershoots. Load profiles are recorded only at corners where the two agree within
20%. The model's feedforward ratios kf1 and kf2 come from the extracted erramp in place, and the
rows model_gmf1_ratio and model_gmf2_ratio hold them within 10% of 1.

In `signoff sim signoff/icereg.toml model --corner tt,ss_hot,ss_cold,ff_cold` at commit
0c558ac (erramp extracted, other blocks from schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rejection at 5 mA, model / transistors (dB)
     - At 0.1 mA (dB)
     - Undershoot, model / ldstep (mV)
     - kf1, kf2
   * - tt
     - 48.34 / 48.34
     - 42.15 / 42.01
     - 81.5 / 91.1
     - 0.999, 0.987
   * - ss_hot
     - 46.51 / 46.49
     - 39.21 / 39.53
     - 106.9 / 120.6
     - 0.981, 0.992
   * - ss_cold
     - 55.72 / 55.69
     - 37.06 / 37.11
     - 77.9 / 92.2
     - 0.992, 1.018
   * - ff_cold
     - 50.46 / 50.45
     - 45.52 / 45.35
     - 63.0 / 70.6
     - 1.000, 0.978

The rejection agrees within 0.03 dB at 5 mA and within 0.33 dB at 0.1 mA. The undershoot on
the model is 10 to 16% smaller.

Limits of the model
-------------------

- The undershoot on the model is smaller than on transistors, by 10 to 16%. The model's PG and V1
  move slightly faster in the first few hundred nanoseconds of a step. Profile figures are
  therefore a little optimistic.
- The current limit (ilimit), the start-up sequence (RDY, the soft start and its bleed help) and
  the disabled state are not modelled. EN only scales the pass device and the bias currents.
- Between and beyond the two loads the residual terms are interpolated or held, not measured.
- Large excursions are bounded only roughly. The stages' currents fade within about 0.1 V of
  their rails and the pass current falls to zero as VOUT reaches VIN, but the pass device's
  triode region and the stages' behaviour far from their operating points are not fitted, so
  a dip of several hundred millivolts (as in the load profiles' bursts) is an estimate.
- Temperature and process enter only through the block runs of the corner.
