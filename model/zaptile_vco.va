`include "constants.vams"
`include "disciplines.vams"

module zaptile_vco(vtune, fb, fout, pherr, vdd, vss);
    inout vtune, fb, fout, pherr, vdd, vss;
    electrical vtune, fb, fout, pherr, vdd, vss;
    electrical vr;

    // tuning law of one band
    parameter real f0 = 4.5e9 from (0:inf);
    parameter real v0 = 0.4;
    parameter real g = 5.5;
    parameter real g2 = 0.0;
    parameter real fmin = 1.0e9 from (0:inf);
    parameter real fmax = 12.0e9 from (0:inf);

    // regulator pole and input load
    parameter real tau = 0.4e-9 from (0:inf);
    parameter real cin = 1e-15 from [0:inf);

    // divider folded into the phase
    parameter integer k = 18 from [1:inf);
    parameter real fnom = 4.5e9 from (0:inf);
    parameter real phi0 = 0.0;
    parameter real fdivmax = 20e9 from (0:inf);
    parameter real tdelay = 0.0;

    // output edge and drive
    parameter real tedge = 15e-12 from (0:inf);
    parameter real rout = 500 from (0:inf);

    real x, f, fclamp, rate, phi, level, sharp, s;

    analog begin
        // the regulator follows vtune with one pole
        I(vtune, vss) <+ ddt(cin * V(vtune, vss));
        I(vr) <+ ddt(1e-3 * tau * V(vr)) + 1e-3 * (V(vr) - V(vtune, vss));

        x = V(vr) - v0;
        f = f0 * exp(g * x + g2 * x * x);
        fclamp = fmin + 0.5 * (f - fmin + sqrt((f - fmin) * (f - fmin) + 1e14));
        fclamp = fmax - 0.5 * (fmax - fclamp + sqrt((fmax - fclamp) * (fmax - fclamp) + 1e14));

        // pherr holds the phase in divided cycles less the nominal ramp, so it stays
        // small; it has no dc path, so every deck gives it .ic v(pherr)=0
        rate = fclamp / k * 0.5 * (1.0 - tanh((fclamp - fdivmax) / 0.1e9));
        I(pherr) <+ ddt(1e-12 * V(pherr)) - 1e-12 * (rate - fnom / k);

        phi = V(pherr) + phi0 + fnom / k * ($abstime - tdelay);
        sharp = 2.2 / (`M_TWO_PI * tedge * fnom / k);
        s = tanh(sharp * sin(`M_TWO_PI * phi));
        level = V(vdd, vss);
        I(fb, vss) <+ (V(fb, vss) - level * 0.5 * (1.0 + s)) / rout;

        V(fout, vss) <+ fclamp * 1e-9;
    end
endmodule
