// Lintrel channel behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lintrel_model(in, vref, vth, out1, outsf, out2, hit, vdd, vss);
    inout in, vref, vth, out1, outsf, out2, hit, vdd, vss;
    electrical in, vref, vth, out1, outsf, out2, hit, vdd, vss;

    // preamplifier: Cf1 charge as volts, Krummenacher current (nA), OUT1 - rest, its rate
    electrical q1, k1, o1, p1;
    // follower: output, slow share of its input
    electrical s1, s2;
    // gain stage: Cf2 charge as volts, baseline - OUT2, its rate
    electrical y2, o2, p2;
    // discriminator: lagged and slewing overdrive, integrating node
    electrical d1, z;

    // input virtual ground
    parameter real vin = 0.63 from (0:inf);           // IN at rest (V)
    parameter real gin = 1m from (0:inf);             // its conductance (S)

    // preamplifier
    parameter real cf1 = 22f from (0:inf);            // charge over OUT1 step (F)
    parameter real tr1 = 5n from (0:inf);             // rise, two poles (s)
    parameter real zeta1 = 0.7 from (0:inf);          // their damping
    parameter real srate1 = 100e6 from (0:inf);       // OUT1 slew rate (V/s)
    parameter real gf = 130n from (0:inf);            // Krummenacher slope (S)
    parameter real iff = 60n from (0:inf);            // its plateau, discharging (A)
    parameter real iffneg = 28n from (0:inf);         // its plateau below rest (A)
    parameter real sharp = 4 from [1:inf);            // its corner's sharpness
    parameter real tkrum = 20n from (0:inf);          // its mirror's pole (s)
    parameter real tplat = 20n from (0:inf);          // that pole on the plateau (s)
    parameter real out1_rest = 0.45;                  // OUT1 at rest (V)
    parameter real out1_max = 1.6;                    // OUT1 top (V)
    parameter real out1_knee = 100m from (0:inf);     // its rounding (V)

    // follower
    parameter real asf = 0.95 from (0:inf);           // gain
    parameter real outsf_rest = 0.87;                 // OUTSF at rest (V)
    parameter real outsf_max = 1.79;                  // OUTSF top (V)
    parameter real outsf_knee = 50m from (0:inf);     // its rounding (V)
    parameter real fsf = 1 from (0:1];                // share of the gain at once
    parameter real tsf_slow = 30n from (0:inf);       // the rest, through the bias line (s)
    parameter real tsf = 2n from (0:inf);             // output time constant (s)
    parameter real srate_sf = 30e6 from (0:inf);      // rising slew rate (V/s)
    parameter real ksf = 0.2 from [0:1);              // share of a step through Cgs

    // gain stage
    parameter real g2 = 3 from (0:inf);               // Cc/Cf2
    parameter real tr2 = 10n from (0:inf);            // rise, two poles (s)
    parameter real zeta2 = 0.7 from (0:inf);          // their damping
    parameter real kx2 = 0 from [0:1);                // share of X's excursion at OUT2
    parameter real srate2 = 15e6 from (0:inf);        // OUT2 slew rate (V/s)
    parameter real t2 = 100n from (0:inf);            // Rfb2 Cf2 (s)
    parameter real cf2 = 20f from (0:inf);            // Cf2 (F)
    parameter real i2max = 8n from (0:inf);           // Mfb2 saturated current (A)
    parameter real early2 = 1k from (0:inf);          // Mfb2 Early voltage, as OUT2 (V)
    parameter real out2_offset = 0;                   // OUT2 at rest - VREF (V)
    parameter real out2_min = 0.02;                   // OUT2 floor (V)
    parameter real out2_knee = 20m from (0:inf);      // its rounding (V)
    parameter real vx = 30m from (0:inf);             // X lift that drains e-fold faster (V)

    // discriminator
    parameter real vos = 0;                           // input offset (V)
    parameter real tdisc = 30n from (0:inf);          // input lag (s)
    parameter real kdisc = 3e9 from (0:inf);          // integration rate (1/V s)
    parameter real vlin = 12m from (0:inf);           // its linear range (V)
    parameter real sdisc = 1e9 from (0:inf);          // input slew rate (V/s)

    // output resistance
    parameter real rout = 100 from (0:inf);

    // time unit of the state equations
    localparam real tn = 1n;

    real isup, ik, krum_share, tk, out1_v, sf_target, sf_gap, sf_rate, outsf_v;
    real ifb, y2_max, x_lift, idrain, out2_v, ov, rate, hit_v;

    // Slope g near zero, +ipos and -ineg far out, a corner of sharpness n between. It is
    // written in 1/u past the corner, so that a wild Newton step cannot overflow.
    analog function real limited;
        input x, g, ipos, ineg, n;
        real x, g, ipos, ineg, n, u, scale;
        begin
            scale = x > 0 ? ipos : ineg;
            u = g * abs(x) / scale;
            if (u < 1)
                limited = scale * u / pow(1 + pow(u, n), 1 / n);
            else
                limited = scale / pow(pow(u, -n) + 1, 1 / n);
            if (x < 0)
                limited = -limited;
        end
    endfunction

    // clamp: 100 per volt past zero, 2 mV wide
    analog function real clamp;
        input x;
        real x, u;
        begin
            u = x / 2m;
            if (u > 30)
                clamp = 100 * 2m * u;
            else
                clamp = 100 * 2m * ln(1 + exp(u));
        end
    endfunction

    analog function real softmin;
        input a, b, e;
        real a, b, e;
        begin
            softmin = 0.5 * (a + b - sqrt((a - b) * (a - b) + e * e));
        end
    endfunction

    // softmin that leaves rest where it is
    analog function real clipped;
        input x, rest, top, knee;
        real x, rest, top, knee;
        begin
            clipped = softmin(x, top, knee) - softmin(rest, top, knee) + rest;
        end
    endfunction

    analog function real softmax;
        input a, b, e;
        real a, b, e;
        begin
            softmax = 0.5 * (a + b + sqrt((a - b) * (a - b) + e * e));
        end
    endfunction

    analog begin
        // IN held at its virtual ground
        isup = gin * (vin - V(in, vss));
        I(in, vss) <+ -isup;

        // Cf1 charge and Krummenacher return
        // The feedback currents act on the states, not on the outputs, so that the
        // two-pole rises stay out of their loops.
        // The pair's current builds more slowly once it nears its plateau: the pole moves
        // from tkrum to tplat with the square of the share of the plateau.
        ik = limited(V(q1), gf, iff, iffneg, sharp);
        krum_share = ik > 0 ? ik / iff : -ik / iffneg;
        tk = tkrum + (tplat - tkrum) * krum_share * krum_share;
        I(k1) <+ tk * ddt(V(k1)) + V(k1) - ik / 1n;
        I(q1) <+ tn * ddt(V(q1)) - tn * (isup - V(k1) * 1n) / cf1;

        // preamplifier rise
        I(o1) <+ tr1 * ddt(V(o1)) - srate1 * tr1 * tanh(V(p1) / (srate1 * tr1));
        I(p1) <+ tr1 * ddt(V(p1)) - (V(q1) - V(o1) - 2 * zeta1 * V(p1));
        out1_v = clipped(out1_rest + V(o1), out1_rest, out1_max, out1_knee);

        // follower target
        I(s2) <+ tsf_slow * ddt(V(s2)) + V(s2) - (out1_v - out1_rest);
        sf_target = clipped(outsf_rest + asf * (fsf * (out1_v - out1_rest) + (1 - fsf) * V(s2)),
                            outsf_rest, outsf_max, outsf_knee);

        // follower output
        // The rise slews on the bias current and the fall does not; a share ksf of the
        // gap reaches OUTSF at once through the follower's gate-source capacitance.
        sf_gap = sf_target - V(s1);
        if (sf_gap > 0)
            sf_rate = srate_sf * tanh(sf_gap / (srate_sf * tsf));
        else
            sf_rate = sf_gap / tsf;
        I(s1) <+ tn * ddt(V(s1)) - tn * sf_rate;
        outsf_v = V(s1) + ksf * (sf_target - V(s1));

        // Cf2 charge and Mfb2 return
        // Mfb2 saturates while OUT2 is below X, and conducts exponentially above it,
        // where OUT2 is its source. Past OUT2's floor the excess lifts X by
        // excess/(g2 + 1), and Mfb2 drains that lift exponentially.
        ifb = i2max * (1 - exp(min(-V(y2) * cf2 / (t2 * i2max), 40)))
              * (1 + softmax(V(y2), 0, 1m) / early2);
        y2_max = V(vref, vss) + out2_offset - out2_min;
        x_lift = softmax(V(y2) - y2_max, 0, 1m) / (g2 + 1);
        idrain = i2max * (exp(min(x_lift / vx, 20)) - 1);
        I(y2) <+ tn * ddt(V(y2)) - tn * g2 * ddt(outsf_v) + tn * (ifb + idrain) / cf2;

        // gain-stage rise
        // While OUT2 lags its charge, X leaves VREF, and a share kx2 of that lag
        // reaches OUT2 the wrong way through Cf2.
        I(o2) <+ tr2 * ddt(V(o2)) - srate2 * tr2 * tanh(V(p2) / (srate2 * tr2));
        I(p2) <+ tr2 * ddt(V(p2)) - (V(y2) - V(o2) - 2 * zeta2 * V(p2));
        out2_v = V(vref, vss) + out2_offset
                 - clipped(V(o2) - kx2 * (V(y2) - V(o2)), 0, V(vref, vss) + out2_offset - out2_min, out2_knee);

        // discriminator
        ov = V(vth, vss) - out2_v - vos;
        I(d1) <+ tn * ddt(V(d1)) - tn * sdisc * tanh((ov - V(d1)) / (sdisc * tdisc));
        rate = kdisc * vlin * tanh(V(d1) / vlin);
        I(z) <+ tn * ddt(V(z)) - tn * rate + clamp(V(z) - 1) - clamp(-V(z) - 1);
        hit_v = V(vdd, vss) * 0.5 * (1 + tanh(V(z) / 0.05));

        // outputs
        I(out1, vss) <+ (V(out1, vss) - out1_v) / rout;
        I(outsf, vss) <+ (V(outsf, vss) - outsf_v) / rout;
        I(out2, vss) <+ (V(out2, vss) - out2_v) / rout;
        I(hit, vss) <+ (V(hit, vss) - hit_v) / rout;
    end
endmodule
