// icereg behavioural model: three-stage nested Gm-C regulator with load-following bias

`include "constants.vams"
`include "disciplines.vams"

module icereg_model(vin, vout, vss, vref, en);
    inout vin, vout, vss, vref, en;
    electrical vin, vout, vss, vref, en;
    electrical vreff, fb, v1, pg, pgf, mirror, down, up;

    // operating point of the block runs at full load
    parameter real vinq = 1.65;
    parameter real voutq = 1.2;
    parameter real v1q = 0.8;
    parameter real pgq = 0.8;

    // soft-start filter resistance
    parameter real gss = 7e-6;

    // divider
    parameter real rtop = 100e3 from (0:inf);
    parameter real rbot = 100e3 from (0:inf);

    // stage 1: gm1 and its current limit at the two bias points, ipa and ipb
    parameter real ipa = 1e-4 from (0:inf);
    parameter real ipb = 5e-3 from (0:inf);
    parameter real gm1a = 10e-6 from (0:inf);
    parameter real gm1b = 100e-6 from (0:inf);
    parameter real tau1a = 0 from [0:inf);
    parameter real tau1b = 0 from [0:inf);
    parameter real i1upa = 1e-6 from (0:inf);
    parameter real i1upb = 10e-6 from (0:inf);
    parameter real i1dna = 1e-6 from (0:inf);
    parameter real i1dnb = 10e-6 from (0:inf);
    parameter real vosa = 0;
    parameter real cm1 = 20e-12;

    // stage 2: the input device as an EKV curve; the stage-2 replica as an EKV curve behind its
    // gate's time constant, and the adaptive sink as its mirror, given by the sink and its gain at
    // the replica currents of both loads; Cm2
    parameter real is2 = 1e-6 from (0:inf);
    parameter real vt2 = 0.6;
    parameter real vs2 = 0.05 from (0:inf);
    parameter real is4 = 1e-6 from (0:inf);
    parameter real vt4 = 0.5;
    parameter real vs4 = 0.05 from (0:inf);
    parameter real taur = 0 from [0:inf);
    parameter real ira = 1e-7 from (0:inf);
    parameter real irb = 1e-5 from (0:inf);
    parameter real isa = 1e-6;
    parameter real isb = 1e-5;
    parameter real mga = 1;
    parameter real mgb = 1;
    parameter real cm2 = 20e-12;
    parameter real cpgout = 0;

    // Error window: the pair's split of its tail as f = u/(1 + |u|^pwin)^(1/pwin), the
    // rectified paths beyond the edge ewin with their full currents and drain-voltage slopes,
    // the rectifiers' smoothing as a fraction of the tail, and each rectifier's charge time
    // and off current
    parameter real vwos = 0;
    parameter real vwin = 0.1 from (0:inf);
    parameter real pwin = 2 from (0:inf);
    parameter real ewin = 0.2 from (0:1);
    parameter real idnmax = 300e-6 from [0:inf);
    parameter real iupmax = 300e-6 from [0:inf);
    parameter real ldn = 0;
    parameter real lup = 0;
    parameter real wsoft = 0.01 from (0:inf);
    parameter real taudn = 1e-9 from (0:inf);
    parameter real tauup = 1e-9 from (0:inf);
    parameter real offdn = 1e-6 from (0:inf);
    parameter real offup = 1e-6 from (0:inf);

    // PG clamp: Mo and the up path are switched off above VIN - vsgmax
    parameter real vsgmax = 0.5;
    parameter real vclamp = 1e-3 from (0:inf);

    // pass device as an EKV curve in Vsg, with its output conductance
    parameter real is3 = 1e-3 from (0:inf);
    parameter real vt3 = 0.5;
    parameter real vs3 = 0.05 from (0:inf);
    parameter real lambda3 = 0.5;

    // feedforward copies and the output node
    parameter real kf1 = 1;
    parameter real kf2 = 1;
    parameter real ifloor = 50e-6;
    parameter real cout = 60e-12;

    // residual conductances and capacitances at light (a) and full (b) load: output
    // conductances, supply paths, the replica share of stage 1's balance, the gate coupling
    parameter real go1a = 0, go1b = 0, c1a = 0, c1b = 0, a1a = 0, a1b = 0, g1ina = 0, g1inb = 0;
    parameter real c1ina = 0, c1inb = 0, c1pga = 0, c1pgb = 0, go2a = 0, go2b = 0, cpga = 0, cpgb = 0;
    parameter real g2ina = 0, g2inb = 0, c2ina = 0, c2inb = 0, gouta = 0, goutb = 0, g3ina = 0, g3inb = 0;
    parameter real c3ina = 0, c3inb = 0, crra = 0, crrb = 0, crina = 0, crinb = 0, crfba = 0, crfbb = 0;
    parameter real crpga = 0, crpgb = 0, cffa = 0, cffb = 0, cfina = 0, cfinb = 0, cfra = 0, cfrb = 0;
    parameter real cfpga = 0, cfpgb = 0;

    // supply current of bias and stages, fixed part and share of the pass current
    parameter real iq0 = 20e-6;
    parameter real kq = 0;

    real igate, irep, ip, share, within, balance, gm1, tau1, i1up, i1down, light, vd, i1, isrc, isink, enable;
    real u, steer, idown, iup, below;
    real go1, c1, a1, g1in, c1in, c1pg, go2, cpg, g2in, c2in, gout, g3in, c3in, crr, crin, crfb, crpg, cff, cfin, cfr, cfpg;

    // EKV interpolation between weak and strong inversion, normalised to the specific current
    analog function real ekv;
        input x;
        real x, s;
        begin
            s = (x > 60) ? x/2 : ln(1 + exp(x/2));
            ekv = s*s;
        end
    endfunction

    // smooth floor at a fraction of the light-load value
    analog function real floored;
        input value, least;
        real value, least;
        begin
            floored = 0.5*(value + sqrt(value*value + least*least));
        end
    endfunction

    // An output device leaves saturation within about 0.1 V of its rail, so a stage's current
    // fades there. This keeps V1 and PG between the rails after a large step.
    analog function real rail;
        input headroom;
        real headroom;
        begin
            rail = 0.5*(1 + tanh((headroom - 0.1)/0.03));
        end
    endfunction

    // smooth rectifier, a fraction wsoft of the tail wide
    analog function real rectified;
        input x, width;
        real x, width;
        begin
            rectified = (x > 40*width) ? x : width*ln(1 + exp(x/width));
        end
    endfunction

    // Rectifier and mirror of one window path, with the state v as the mirror's current above
    // its off current w0, in units of the tail. The mirror's gate charges with w = w0 + v, so
    // v grows as w (drive - v)/tau and a path starts after a dead time that shortens as the
    // drive grows. A negative drive pulls the gate back down, at a rate set by the drive.
    analog function real charging;
        input state, drive, width, off;
        real state, drive, width, off, passed;
        begin
            passed = rectified(drive, width);
            charging = (off + state)*(passed - state) + (drive - passed)*state;
        end
    endfunction

    // Sink against the replica current: the cubic through both loads' sinks with both loads'
    // gains, straight beyond them. Its gain falls at full load, where Ma nears triode.
    analog function real mirrored;
        input i, ia, ib, sa, sb, ga, gb;
        real i, ia, ib, sa, sb, ga, gb, h, t;
        begin
            h = ib - ia;
            t = (i - ia)/h;
            if (i <= ia)
                mirrored = sa + ga*(i - ia);
            else if (i >= ib)
                mirrored = sb + gb*(i - ib);
            else
                mirrored = (2*t*t*t - 3*t*t + 1)*sa + (t*t*t - 2*t*t + t)*h*ga
                    + (3*t*t - 2*t*t*t)*sb + (t*t*t - t*t)*h*gb;
        end
    endfunction

    // linear in the pass current between the two block runs, held beyond them
    analog function real between;
        input light_value, full_value, position;
        real light_value, full_value, position;
        begin
            between = light_value + (full_value - light_value)*position;
        end
    endfunction

    analog begin
        enable = 0.5*(1 + tanh((V(en, vss) - 0.65)/0.05));

        // pass device; its replicas carry the gate-set current igate, with no share of the
        // main device's output conductance, since their drains are not on VOUT
        igate = enable*is3*ekv((V(vin, pg) - vt3)/vs3);

        // The last factor takes the current to zero as VOUT reaches VIN, so that the model,
        // like the device, cannot lift VOUT above the supply after a large dip.
        ip = igate*(1 + lambda3*(V(vin, vout) - (vinq - voutq)))*tanh(V(vin, vout)/0.05);
        I(vin, vout) <+ ip;

        // bias that follows the pass current through the replicas
        share = (igate - ipa)/(ipb - ipa);
        within = min(max(share, 0), 1);
        go1 = between(go1a, go1b, within);
        c1 = between(c1a, c1b, within);
        a1 = between(a1a, a1b, within);
        g1in = between(g1ina, g1inb, within);
        c1in = between(c1ina, c1inb, within);
        c1pg = between(c1pga, c1pgb, within);
        go2 = between(go2a, go2b, within);
        cpg = between(cpga, cpgb, within);
        g2in = between(g2ina, g2inb, within);
        c2in = between(c2ina, c2inb, within);
        gout = between(gouta, goutb, within);
        g3in = between(g3ina, g3inb, within);
        c3in = between(c3ina, c3inb, within);
        crr = between(crra, crrb, within);
        crin = between(crina, crinb, within);
        crfb = between(crfba, crfbb, within);
        crpg = between(crpga, crpgb, within);
        cff = between(cffa, cffb, within);
        cfin = between(cfina, cfinb, within);
        cfr = between(cfra, cfrb, within);
        cfpg = between(cfpga, cfpgb, within);

        // Replica share of stage 1's balance: the integral of a1 over the pass current, zero at
        // full load, so that its slope at each load is that load's a1.
        if (share < 0)
            balance = a1a*(igate - ipa) - 0.5*(ipb - ipa)*(a1a + a1b);
        else if (share > 1)
            balance = a1b*(igate - ipb);
        else
            balance = (ipb - ipa)*(a1a*(share - 1) + 0.5*(a1b - a1a)*(share*share - 1));
        gm1 = floored(gm1a + (gm1b - gm1a)*share, 0.5*gm1a);
        i1up = floored(i1upa + (i1upb - i1upa)*share, 0.5*i1upa);
        i1down = floored(i1dna + (i1dnb - i1dna)*share, 0.5*i1dna);

        // the stage-1 mirror pole moves with the tail current
        tau1 = 1/floored(1/(tau1a + 1e-12) + (1/(tau1b + 1e-12) - 1/(tau1a + 1e-12))*share, 0.5/(tau1a + 1e-12));

        // adaptive sink on PG: fixed part and the mirrored stage-2 replica, whose gate follows
        // PG through a low-pass held to VIN
        I(pgf, vss) <+ V(pgf, pg) + taur*ddt(V(pgf, vin));
        irep = enable*is4*ekv((V(vin, pgf) - vt4)/vs4);
        isink = mirrored(irep, ira, irb, isa, isb, mga, mgb);

        // reference filter
        I(vref, vreff) <+ gss*V(vref, vreff);
        I(vreff, vss) <+ crr*ddt(V(vreff, vss)) + crin*ddt(V(vin, vss)) + crfb*ddt(V(fb, vss));

        // The pair's tail moves with the replica current, so the gates see Vsg as well as VIN.
        I(vreff, vss) <+ crpg*ddt(V(pg, vss));

        // divider and the pair's gate at FB
        I(vout, fb) <+ V(vout, fb)/rtop;
        I(fb, vss) <+ V(fb, vss)/rbot + cff*ddt(V(fb, vss)) + cfin*ddt(V(vin, vss)) + cfr*ddt(V(vreff, vss));
        I(fb, vss) <+ cfpg*ddt(V(pg, vss));

        // Systematic offset: the replicas' current shifts the pair's balance with load. It is
        // taken at light load and fades to zero, with zero slope, at full load.
        light = (igate < ipb) ? (ipb - igate)/(ipb - ipa) : 0;
        vd = V(fb, vreff) - vosa*light*light;

        // Stage 1: FB against VREFF into V1, limited by the tail current. The mirror node holds
        // the output current as a voltage across 1 ohm, behind the mirrors' pole.
        if (vd > 0)
            i1 = i1up*tanh(gm1*vd/i1up);
        else
            i1 = i1down*tanh(gm1*vd/i1down);
        I(mirror, vss) <+ V(mirror, vss) - i1 + tau1*ddt(V(mirror, vss));
        if (V(mirror, vss) > 0)
            I(vss, v1) <+ V(mirror, vss)*rail(V(vin, v1));
        else
            I(vss, v1) <+ V(mirror, vss)*rail(V(v1, vss));
        I(v1, vss) <+ go1*(V(v1, vss) - v1q) + balance + g1in*(V(vin, vss) - vinq);
        I(v1, vss) <+ c1in*ddt(V(vin, vss)) + c1pg*ddt(V(pg, vss)) + c1*ddt(V(v1, vss));
        I(v1, vout) <+ cm1*ddt(V(v1, vout));

        // Error window: the pair splits its tail by FB against VREFF, and each path passes its
        // share beyond the edge. The down path sinks from PG when FB is low, the up path
        // sources into it when FB is high, and both are off at the operating point. The down
        // and up nodes hold each path's mirror current in units of the tail.
        u = (V(fb, vreff) - vwos)/vwin;
        steer = u/pow(1 + pow(abs(u) + 1e-9, pwin), 1/pwin);
        I(down, vss) <+ taudn*ddt(V(down, vss)) - charging(V(down, vss), -steer - ewin, wsoft, offdn);
        I(up, vss) <+ tauup*ddt(V(up, vss)) - charging(V(up, vss), steer - ewin, wsoft, offup);
        idown = enable*idnmax*(1 + ldn*(V(pg, vss) - pgq))*V(down, vss)/(1 - ewin);
        iup = enable*iupmax*(1 + lup*(V(vin, pg) - (vinq - pgq)))*V(up, vss)/(1 - ewin);

        // PG clamp: above VIN - vsgmax, Mo and the up path are switched off
        below = 0.5*(1 - tanh((V(pg, vss) - V(vin, vss) + vsgmax)/vclamp));

        // stage 2: mirrored input current into PG against the adaptive sink and the window paths
        isrc = is2*ekv((V(v1, vss) - vt2)/vs2);
        I(vss, pg) <+ (isrc + iup)*below*rail(V(vin, pg)) - (isink + idown)*rail(V(pg, vss));
        I(pg, vss) <+ go2*(V(pg, vss) - pgq) + g2in*(V(vin, vss) - vinq);
        I(pg, vss) <+ c2in*ddt(V(vin, vss)) + cpg*ddt(V(pg, vss));
        I(pg, vout) <+ cm2*ddt(V(pg, vout));

        // PG's drive of VOUT beyond Cm2, one way
        I(vss, vout) <+ cpgout*ddt(V(pg, vss));

        // feedforward: gmf1 from stage 1's crossed mirror, gmf2 from the copy of stage 2's input
        I(vout, vss) <+ kf1*V(mirror, vss) + kf2*isrc;

        // output node: floor current, residual conductance, supply path, COUT
        I(vout, vss) <+ ifloor + gout*(V(vout, vss) - voutq) + g3in*(V(vin, vss) - vinq);
        I(vout, vss) <+ c3in*ddt(V(vin, vss)) + cout*ddt(V(vout, vss));

        // quiescent supply current
        I(vin, vss) <+ enable*iq0 + kq*igate;
    end
endmodule
