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
the transistor netlist. Stage 2 has two fast paths besides its main mirror. They are driven by
an error window, a second pair of FB against VREFF, and a clamp keeps PG below the level that
a replica of the pass device sets. The window paths are off at the operating point, so they
shape only large steps, and the clamp acts only when the loop would turn the pass device off.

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
     - i2 = s_clamp · (is2 · F((V1 − vt2)/vs2) + I_up) − I_sink − I_down into PG, with the
       replica current I_rep = is4 · F((Vsg_f − vt4)/vs4), where Vsg_f follows Vsg with the time
       constant taur, and I_sink its mirror: the cubic through (ira, isa) and (irb, isb) with the
       gains mga and mgb there, straight beyond them
     - is2, vt2, vs2, is4, vt4, vs4, taur, ira, irb, isa, isb, mga, mgb; go2, cpg
   * - Error window
     - f = u/(1 + |u|^pwin)^(1/pwin) with u = (V_FB − V_VREFF − vwos)/vwin, the pair's split
       of its tail from −1 to 1. The down path is driven by y = −f − ewin, the up path by
       y = f − ewin.
     - vwos, vwin, pwin, ewin
   * - Window paths
     - tau · dv/dt = (w0 + v)(r(y) − v) + (y − r(y)) v, with r(y) = wsoft · ln(1 + e^(y/wsoft));
       I_down = idnmax (1 + ldn (V_PG − V_PG,q)) v_down/(1 − ewin) and
       I_up = iupmax (1 + lup (Vsg − Vsg,q)) v_up/(1 − ewin)
     - idnmax, iupmax, ldn, lup, taudn, tauup, offdn, offup (w0), wsoft
   * - PG clamp
     - s_clamp = ½ (1 − tanh((V_PG − V_IN + vsgmax)/vclamp))
     - vsgmax, vclamp
   * - Feedforward
     - gmf1 = kf1 · i1 and gmf2 = kf2 · is2 F(...) sink from VOUT
     - kf1, kf2
   * - Compensation
     - Cm1 between V1 and VOUT, Cm2 between PG and VOUT, and cpgout from PG into VOUT only
     - cm1, cm2, cpgout
   * - Output node
     - COUT, the divider (rtop, rbot), the bleed floor, and {cdom} from the bench
     - cout, rtop, rbot, ifloor, gout
   * - Reference
     - gss from VREF to VREFF, its capacitance, and the pair's gate coupling to VIN, FB and PG
     - gss, crr, crin, crfb, crpg, and cff, cfin, cfr, cfpg at FB
   * - Supply paths
     - conductance and capacitance from VIN into V1, PG and VOUT
     - g1in, c1in, g2in, c2in, g3in, c3in

The window paths follow the circuit. The pair's tail current is steered by FB against VREFF,
each side is mirrored into a rectifier that passes its own share less 1.4 times the other's,
and the rest is mirrored 60 times into PG. The split f stands for the pair's currents, and a
path's full current idnmax or iupmax (the tail current times the mirror gain) is reached at
f = 1. The rectifier passes f beyond ewin, which is the window's edge in units of f, about
19 mV of FB at tt. The state v of each path is the mirror's current above its off current w0,
in units of the tail. Its equation is that of the mirror's gate charged by the rectified
current: from the off current the path grows as a logistic curve, so it starts after a dead
time that shortens as the drive grows, and a negative drive pulls it back down at once. This
dead time (at tt about 40 ns for the down path and 70 ns for the up path after a 40 mV step)
sets the ringing after a load step. A lag of fixed length does not serve here: one first-order
lag gave too little ringing, and three in cascade let it grow into a lasting oscillation.

The PG clamp stands for the comparator that switches off Mo and the up path while PG is above
PGMAX. Its level follows VIN, as the diode-connected replica does. The feedforward copy gmf2 is
driven by V1 directly, so the clamp leaves it on.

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
the nodes. The pass device and its stage-2 replica are run alone at the same bias, FB is swept
by ±0.3 V for stage 1's limits, and V1 is lowered by 0.3 V for the sink current. For stage 2's
new parts the open copy is run three more times with V1 and PG held, reading the current in
PG's holding source:

- FB is swept from −0.3 to 0.3 V against VREFF in 2 mV steps, for the window and its paths;
- PG is swept through PGMAX (±15 mV in 0.2 mV steps), for the clamp;
- FB is stepped 40 mV down and back, then 40 mV up, with 1 ns edges, for the paths' dead
  times.

measure/modelfit.tcl splits every admittance into the model's own terms and a residual:

- gm1 and tau1 from V1's current when FB is driven, as −gm1/(1 + jω·tau1);
- gm3 and gds3 from the pass device alone, and the EKV pass curve through both operating points
  with the slope gm3 at full load;
- the stage-2 replica's time constant taur from the phase of its admittance at 10 kHz in the
  pass-alone run, and its EKV curve through its currents at both loads with its DC slope at full
  load, since the replica stays saturated when the pass device nears triode at 1.5 V;
- the adaptive sink from its cut-off current at both loads, and its small-signal gain against
  the replica at each load from the imaginary part of PG's admittance, with PG's own capacitance
  beyond Cm2 taken as the pass device's gate from the pass-alone run. The gain differs from the
  sink's DC chord at full load (0.71 against 0.95 at ss_hot, 1.5 V, where Ma nears triode), and a
  lagging sink with the chord's gain would leave PG a large negative capacitance;
- stage 2's EKV curve through the two balance points of V1 with the slope gm2;
- Cm2 from VOUT's drive of PG, and cpgout from what PG's drive of VOUT has beyond it. The
  difference, about 2.7 pF at tt, is mostly the pass device's drain charge following its gate,
  which a capacitor cannot give both ways;
- the window's shape (vwos, vwin, pwin, ewin) by a Nelder-Mead search on the full-load FB sweep,
  with both paths' full currents fitted by least squares at each step. The light-load sweep,
  with the same shape, gives ldn and lup, since PG sits higher there;
- each path's charge time tau and off current w0 from the times at which its current reaches
  20% and 80% of its final value after a step. With w1 = r(y) + w0 the time to w is
  (tau/w1) ln((1/w0 − 1/w1)/(1/w − 1/w1)), so the ratio of the two times gives w0 and either
  time then gives tau;
- the clamp's level from the 50% point of the step in PG's current as Mo is switched off
  (vsgmax is VIN less that level), and vclamp from its 10 and 90% points, which lie
  vclamp · ln 9 apart on a tanh step;
- each residual conductance and capacitance as what is left of its admittance once the terms
  above are taken out, at each of the two loads. The model interpolates them linearly in the
  pass current. An output conductance that comes out below zero (go2 at light load, where the
  replica split is least exact) is held at zero.

wsoft is not fitted. It only rounds the rectifiers' corners, at 1% of the tail.

tests/modelfit.test builds a pair of block runs from chosen parameters with the model's own
equations and checks that each comes back.

Agreement with the transistors
------------------------------

The bench prints the model's rejection at 10 kHz, 5 mA and 1 nF beside the transistors' (from
the same deck) and their difference, psrr_10k_err_db, held to at most 3 dB by the model_match
row. It prints the same comparison at 0.1 mA (psrr_10k_light_err_db), which no row holds. It
also runs the ldstep bench's deck on transistors and the same step on the model, and prints
both undershoots. Load profiles are recorded only at corners where the two agree within 20%.
The model's feedforward ratios kf1 and kf2 come from the erramp in place, and the rows
model_gmf1_ratio and model_gmf2_ratio hold them within 10% of 1.

In the sign-off run of commit 490c307 (erramp extracted, other blocks from schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rejection at 5 mA, model / transistors (dB)
     - At 0.1 mA (dB)
     - Undershoot, model / ldstep (mV)
     - kf1, kf2
   * - tt
     - 48.27 / 48.26
     - 40.55 / 40.42
     - 87.6 / 83.2
     - 0.999, 0.985
   * - ss_hot
     - 46.48 / 46.53
     - 35.79 / 36.92
     - 110.0 / 107.2
     - 0.981, 0.989
   * - ss_cold
     - 55.22 / 55.20
     - 36.35 / 36.30
     - 85.4 / 87.8
     - 0.992, 1.017
   * - ff_cold
     - 50.44 / 50.43
     - 44.51 / 44.29
     - 68.9 / 65.6
     - 1.000, 0.977

The undershoot agrees within 2.6 to 5.4%. The ringing after the step no longer reaches the
overshoot clamp's threshold at these corners, which the model does not have (below).

Fitted window and clamp at tt (extracted erramp), as an example:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - idnmax, iupmax
     - 278 µA, 346 µA
   * - vwos, vwin, pwin, ewin
     - −0.72 mV, 136 mV, 3.69, 0.138 (edge at ±18.7 mV)
   * - ldn, lup
     - 0.26 /V, 0.06 /V
   * - taudn, offdn
     - 0.69 ns, 8.6·10⁻⁷
   * - tauup, offup
     - 1.43 ns, 2.1·10⁻⁵
   * - vsgmax, vclamp
     - 503 mV, 0.83 mV
   * - cm2, cpgout
     - 19.4 pF, 2.8 pF

Limits of the model
-------------------

- The overshoot clamp (clamp) and the current limit (ilimit) are not modelled. Where the
  ringing after a step reaches the clamp, the model's undershoot is too small, so
  profiles with fast load edges are optimistic there.
- Each window path is one charged node, where the transistors have the pair's mirror nodes
  ahead of it, and the clamp's comparator switches at once in the model.
- The start-up sequence (RDY, the soft start and its bleed help) and the disabled state are not
  modelled. EN only scales the pass device, the bias currents and the window paths.
- Between and beyond the two loads the residual terms are interpolated or held, not measured.
- Large excursions are bounded only roughly. The stages' currents fade within about 0.1 V of
  their rails and the pass current falls to zero as VOUT reaches VIN, but the pass device's
  triode region and the stages' behaviour far from their operating points are not fitted, so
  a dip of several hundred millivolts (as in the load profiles' bursts) is an estimate.
- Temperature and process enter only through the block runs of the corner.
