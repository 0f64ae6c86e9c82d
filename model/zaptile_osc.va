`include "constants.vams"
`include "disciplines.vams"

module zaptile_osc(vtune, band, kdiv, temp, pd_n, fb, phase, cycles, vreg, fosc, vdd, vss);
    inout vtune, band, kdiv, temp, pd_n, fb, phase, cycles, vreg, fosc, vdd, vss;
    electrical vtune, band, kdiv, temp, pd_n, fb, phase, cycles, vreg, fosc, vdd, vss;

    // band laws f = f0 exp(g (v - v0) + g2 (v - v0)^2), fitted cold (_c) and hot (_h)
    parameter real f0_c0 = 4e9, v0_c0 = 0.4, g_c0 = 3.6, g2_c0 = 0, f0_h0 = 4e9, v0_h0 = 0.4, g_h0 = 3.6, g2_h0 = 0;
    parameter real f0_c1 = 4e9, v0_c1 = 0.4, g_c1 = 3.6, g2_c1 = 0, f0_h1 = 4e9, v0_h1 = 0.4, g_h1 = 3.6, g2_h1 = 0;
    parameter real f0_c2 = 4e9, v0_c2 = 0.4, g_c2 = 3.6, g2_c2 = 0, f0_h2 = 4e9, v0_h2 = 0.4, g_h2 = 3.6, g2_h2 = 0;
    parameter real f0_c3 = 4e9, v0_c3 = 0.4, g_c3 = 3.6, g2_c3 = 0, f0_h3 = 4e9, v0_h3 = 0.4, g_h3 = 3.6, g2_h3 = 0;
    parameter real f0_c4 = 4e9, v0_c4 = 0.4, g_c4 = 3.6, g2_c4 = 0, f0_h4 = 4e9, v0_h4 = 0.4, g_h4 = 3.6, g2_h4 = 0;
    parameter real f0_c5 = 4e9, v0_c5 = 0.4, g_c5 = 3.6, g2_c5 = 0, f0_h5 = 4e9, v0_h5 = 0.4, g_h5 = 3.6, g2_h5 = 0;
    parameter real f0_c6 = 4e9, v0_c6 = 0.4, g_c6 = 3.6, g2_c6 = 0, f0_h6 = 4e9, v0_h6 = 0.4, g_h6 = 3.6, g2_h6 = 0;
    parameter real f0_c7 = 4e9, v0_c7 = 0.4, g_c7 = 3.6, g2_c7 = 0, f0_h7 = 4e9, v0_h7 = 0.4, g_h7 = 3.6, g2_h7 = 0;
    parameter real f0_c8 = 4e9, v0_c8 = 0.4, g_c8 = 3.6, g2_c8 = 0, f0_h8 = 4e9, v0_h8 = 0.4, g_h8 = 3.6, g2_h8 = 0;
    parameter real f0_c9 = 4e9, v0_c9 = 0.4, g_c9 = 3.6, g2_c9 = 0, f0_h9 = 4e9, v0_h9 = 0.4, g_h9 = 3.6, g2_h9 = 0;
    parameter real f0_c10 = 4e9, v0_c10 = 0.4, g_c10 = 3.6, g2_c10 = 0, f0_h10 = 4e9, v0_h10 = 0.4, g_h10 = 3.6, g2_h10 = 0;
    parameter real f0_c11 = 4e9, v0_c11 = 0.4, g_c11 = 3.6, g2_c11 = 0, f0_h11 = 4e9, v0_h11 = 0.4, g_h11 = 3.6, g2_h11 = 0;
    parameter real f0_c12 = 4e9, v0_c12 = 0.4, g_c12 = 3.6, g2_c12 = 0, f0_h12 = 4e9, v0_h12 = 0.4, g_h12 = 3.6, g2_h12 = 0;
    parameter real f0_c13 = 4e9, v0_c13 = 0.4, g_c13 = 3.6, g2_c13 = 0, f0_h13 = 4e9, v0_h13 = 0.4, g_h13 = 3.6, g2_h13 = 0;
    parameter real f0_c14 = 4e9, v0_c14 = 0.4, g_c14 = 3.6, g2_c14 = 0, f0_h14 = 4e9, v0_h14 = 0.4, g_h14 = 3.6, g2_h14 = 0;
    parameter real f0_c15 = 4e9, v0_c15 = 0.4, g_c15 = 3.6, g2_c15 = 0, f0_h15 = 4e9, v0_h15 = 0.4, g_h15 = 3.6, g2_h15 = 0;
    parameter real tcold = -40.0;
    parameter real thot = 125.0;

    parameter real fmin = 1.0e9 from (0:inf);
    parameter real fmax = 12.0e9 from (0:inf);
    parameter real fdivmax = 20e9 from (0:inf);

    // regulator pole at three ratios' loads, linear in K between them
    parameter real k1 = 12, k2 = 18, k3 = 24;
    parameter real tau1 = 20e-12 from (0:inf), tau2 = 20e-12 from (0:inf), tau3 = 20e-12 from (0:inf);

    parameter real phi0 = 0.0;
    parameter real sharp = 30.0 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real minstep = 0.5e-12 from (0:inf);
    parameter real landing = 2e-12 from [0:inf);
    parameter real maxstep = 1e-9 from (0:inf);

    real w, k, tau, x, f, rate, phi, ahead, level;
    real f0c, v0c, gc, g2c, f0h, v0h, gh, g2h, f0, v0, g, g2;
    integer b;

    analog begin
        // regulator
        k = max(V(kdiv, vss), 1.0);
        if (k < k2)
            tau = tau1 + (tau2 - tau1) * (max(k, k1) - k1) / (k2 - k1);
        else
            tau = tau2 + (tau3 - tau2) * (min(k, k3) - k2) / (k3 - k2);
        I(vreg, vss) <+ ddt(1e-12 * V(vreg, vss)) + 1e-12 * (V(vreg, vss) - V(vtune, vss)) / tau;

        // law of the band, between its cold and hot fits
        b = floor(V(band, vss) + 0.5);
        if (b < 0)
            b = 0;
        if (b > 15)
            b = 15;
        case (b)
            0: begin f0c = f0_c0; v0c = v0_c0; gc = g_c0; g2c = g2_c0; f0h = f0_h0; v0h = v0_h0; gh = g_h0; g2h = g2_h0; end
            1: begin f0c = f0_c1; v0c = v0_c1; gc = g_c1; g2c = g2_c1; f0h = f0_h1; v0h = v0_h1; gh = g_h1; g2h = g2_h1; end
            2: begin f0c = f0_c2; v0c = v0_c2; gc = g_c2; g2c = g2_c2; f0h = f0_h2; v0h = v0_h2; gh = g_h2; g2h = g2_h2; end
            3: begin f0c = f0_c3; v0c = v0_c3; gc = g_c3; g2c = g2_c3; f0h = f0_h3; v0h = v0_h3; gh = g_h3; g2h = g2_h3; end
            4: begin f0c = f0_c4; v0c = v0_c4; gc = g_c4; g2c = g2_c4; f0h = f0_h4; v0h = v0_h4; gh = g_h4; g2h = g2_h4; end
            5: begin f0c = f0_c5; v0c = v0_c5; gc = g_c5; g2c = g2_c5; f0h = f0_h5; v0h = v0_h5; gh = g_h5; g2h = g2_h5; end
            6: begin f0c = f0_c6; v0c = v0_c6; gc = g_c6; g2c = g2_c6; f0h = f0_h6; v0h = v0_h6; gh = g_h6; g2h = g2_h6; end
            7: begin f0c = f0_c7; v0c = v0_c7; gc = g_c7; g2c = g2_c7; f0h = f0_h7; v0h = v0_h7; gh = g_h7; g2h = g2_h7; end
            8: begin f0c = f0_c8; v0c = v0_c8; gc = g_c8; g2c = g2_c8; f0h = f0_h8; v0h = v0_h8; gh = g_h8; g2h = g2_h8; end
            9: begin f0c = f0_c9; v0c = v0_c9; gc = g_c9; g2c = g2_c9; f0h = f0_h9; v0h = v0_h9; gh = g_h9; g2h = g2_h9; end
            10: begin f0c = f0_c10; v0c = v0_c10; gc = g_c10; g2c = g2_c10; f0h = f0_h10; v0h = v0_h10; gh = g_h10; g2h = g2_h10; end
            11: begin f0c = f0_c11; v0c = v0_c11; gc = g_c11; g2c = g2_c11; f0h = f0_h11; v0h = v0_h11; gh = g_h11; g2h = g2_h11; end
            12: begin f0c = f0_c12; v0c = v0_c12; gc = g_c12; g2c = g2_c12; f0h = f0_h12; v0h = v0_h12; gh = g_h12; g2h = g2_h12; end
            13: begin f0c = f0_c13; v0c = v0_c13; gc = g_c13; g2c = g2_c13; f0h = f0_h13; v0h = v0_h13; gh = g_h13; g2h = g2_h13; end
            14: begin f0c = f0_c14; v0c = v0_c14; gc = g_c14; g2c = g2_c14; f0h = f0_h14; v0h = v0_h14; gh = g_h14; g2h = g2_h14; end
            15: begin f0c = f0_c15; v0c = v0_c15; gc = g_c15; g2c = g2_c15; f0h = f0_h15; v0h = v0_h15; gh = g_h15; g2h = g2_h15; end
        endcase
        w = min(max((V(temp, vss) - tcold) / (thot - tcold), 0.0), 1.0);
        f0 = f0c + (f0h - f0c) * w;
        v0 = v0c + (v0h - v0c) * w;
        g = gc + (gh - gc) * w;
        g2 = g2c + (g2h - g2c) * w;
        x = V(vreg, vss) - v0;
        f = min(max(f0 * exp(g * x + g2 * x * x), fmin), fmax);
        if (V(pd_n, vss) < 0.5 * V(vdd, vss))
            f = 0.0;
        V(fosc, vss) <+ f * 1e-9;

        // a prescaler driven above its speed stops counting
        if (f > fdivmax)
            rate = 0.0;
        else
            rate = f / k;

        // both phases are states: divided cycles for fb, ring cycles for the measurement
        I(phase, vss) <+ ddt(1e-12 * V(phase, vss)) - 1e-12 * rate;
        I(cycles, vss) <+ ddt(1e-12 * V(cycles, vss)) - 1e-12 * f;

        // land a time point on every fb edge, so that no edge is stepped over; a landing falls a
        // little short of its edge, and aiming at that remnant would restart the step from minstep
        phi = V(phase, vss) + phi0;
        ahead = 0.5 - (phi - floor(phi));
        if (ahead <= 0.0 || ahead < rate * landing)
            ahead = ahead + 0.5;
        if (rate > 0.0)
            $bound_step(min(max(ahead / rate, minstep), maxstep));
        else
            $bound_step(maxstep);

        level = V(vdd, vss);
        I(fb, vss) <+ (V(fb, vss) - level * 0.5 * (1.0 + tanh(sharp * sin(`M_TWO_PI * phi)))) / rout;
    end
endmodule
