// furtwin tank: transformer, gm cells, mode gates and divider loads

`include "constants.vams"
`include "disciplines.vams"

module furtwin_tank(pp, pn, sp, sn, mode);
    inout pp, pn, sp, sn;
    input mode;
    electrical pp, pn, sp, sn, mode;
    electrical xp, xs, gp, gs;

    // transformer, bead and tank leads
    parameter real l = 3e-9 from (0:inf);
    parameter real m = 1.8e-9 from [0:inf);
    parameter real b = 0 from [0:inf);
    parameter real r = 2.8 from (0:inf);
    parameter real rlead = 0.05 from [0:inf);

    // gm cells: PMOS and NMOS tanh currents, linear conductance and charge polynomial
    parameter real ipmos_p = 0, inmos_p = 0, vsat_p = 0.3 from (0:inf), g_p = 0;
    parameter real c1_p = 0, c3_p = 0, c5_p = 0;
    parameter real ipmos_s = 0, inmos_s = 0, vsat_s = 0.3 from (0:inf), g_s = 0;
    parameter real c1_s = 0, c3_s = 0, c5_s = 0;
    parameter real tau = 2.5e-9 from (0:inf);

    // mode gates, on-state conductance of each set and the low-mode damping
    parameter real gon_low = 0, gon_high = 0, gdamp = 0;
    parameter real vmode = 0.9, vmode_width = 0.05 from (0:inf);

    // first divider stage on the primary and its dummy on the secondary
    parameter real gdiv = 0, d1_div = 0, d3_div = 0;
    parameter real gdummy = 0, d1_dummy = 0, d3_dummy = 0;

    real vp, vs, high, low;
    real lself, lmutual, rseries;

    analog begin
        vp = V(pp, pn);
        vs = V(sp, sn);

        // coils
        lself = l + b;
        lmutual = m + b;
        rseries = r + 2 * rlead;
        V(pp, xp) <+ ddt(lself * I(pp, xp) + lmutual * I(sp, xs));
        V(sp, xs) <+ ddt(lmutual * I(pp, xp) + lself * I(sp, xs));
        I(xp, pn) <+ V(xp, pn) / rseries;
        I(xs, sn) <+ V(xs, sn) / rseries;

        // NMOS gate drive through the coupling MIM and the bias resistor
        I(gp) <+ 1e-3 * (V(gp) + ddt(tau * (V(gp) - vp)));
        I(gs) <+ 1e-3 * (V(gs) + ddt(tau * (V(gs) - vs)));

        // gm cells
        I(pp, pn) <+ -ipmos_p * tanh(vp / vsat_p) - inmos_p * tanh(V(gp) / vsat_p) + g_p * vp
            + ddt(c1_p * vp + c3_p * pow(vp, 3) + c5_p * pow(vp, 5));
        I(sp, sn) <+ -ipmos_s * tanh(vs / vsat_s) - inmos_s * tanh(V(gs) / vsat_s) + g_s * vs
            + ddt(c1_s * vs + c3_s * pow(vs, 3) + c5_s * pow(vs, 5));

        // mode gates: high is 1 while the high set conducts
        high = 0.5 * (1 + tanh((V(mode) - vmode) / vmode_width));
        low = 1 - high;
        I(pp, sp) <+ low * gon_low * V(pp, sp);
        I(pn, sn) <+ low * gon_low * V(pn, sn);
        I(pp, sn) <+ (gdamp + high * gon_high) * V(pp, sn);
        I(pn, sp) <+ (gdamp + high * gon_high) * V(pn, sp);

        // divider input and its dummy
        I(pp, pn) <+ gdiv * vp + ddt(d1_div * vp + d3_div * pow(vp, 3));
        I(sp, sn) <+ gdummy * vs + ddt(d1_dummy * vs + d3_dummy * pow(vs, 3));
    end
endmodule
