`include "constants.vams"
`include "disciplines.vams"

module intrim_va(vdd, vss, inp, inn, out, ts, tm4, tm3, tm2, tm1, tm0);
    inout vdd, vss, inp, inn, out, ts, tm4, tm3, tm2, tm1, tm0;
    electrical vdd, vss, inp, inn, out, ts, tm4, tm3, tm2, tm1, tm0;
    electrical miller;

    // trim temperature, K
    parameter real tref = 300.15 from (0:inf);

    // input pair and its strings at tref; vos_pair is V(inn) - V(inp) with equal sense nodes at code 0
    parameter real vos_pair = 0.0;
    parameter real ratio_n = 0.00417 from (-1:inf);
    parameter real ratio_p = 0.00417 from (-1:inf);
    parameter real slope_n = 1.0 from (0:inf);
    parameter real slope_p = 1.0 from (0:inf);
    parameter real gain1 = 19.0 from (0:inf);
    parameter real ib = 40e-9 from [0:inf);
    parameter real ib_exp = 0.0;

    // later stages; vos_later is V(tp31) - V(tn31) that holds out at VDD/2
    parameter real vos_later = 0.0;
    parameter real vos_later_tc = 0.0;
    parameter real gain = 1e5 from (0:inf);
    parameter real pole = 20.0 from (0:inf);
    parameter real rload = 10e3 from (0:inf);
    parameter real rout = 1e5 from (0:inf);
    parameter real rout_hf = 400.0 from (0:inf);
    parameter real cc = 25e-12 from (0:inf);

    // trim pins
    parameter real rpull = 10e6 from (0:inf);
    parameter real vlogic = 0.05 from (0:inf);

    real vmid, sign, magnitude, code_n, code_p, step_n, step_p;
    real vt0, temp_ratio, rho, current_ratio, g1, vos_pair_t, vos_later_t, vos, bias;
    real gain3, rx, gmx, gmo;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    analog begin
        // sign-magnitude code from the pins
        vmid = 0.5 * V(vdd, vss);
        sign = level(V(ts, vss), vmid, vlogic);
        magnitude = 16.0 * level(V(tm4, vss), vmid, vlogic) + 8.0 * level(V(tm3, vss), vmid, vlogic)
            + 4.0 * level(V(tm2, vss), vmid, vlogic) + 2.0 * level(V(tm1, vss), vmid, vlogic)
            + level(V(tm0, vss), vmid, vlogic);
        code_n = (1.0 - sign) * magnitude;
        code_p = sign * magnitude;

        // load-ratio law: segment k of a string is RT d (1 + d)^k, so tap c loads its side by (1 + d)^c
        step_n = ln(1.0 + ratio_n);
        step_p = ln(1.0 + ratio_p);

        // pair offset is PTAT, later stages enter divided by the first-stage gain
        vt0 = `P_K * tref / `P_Q;
        temp_ratio = $temperature / tref;
        vos_pair_t = temp_ratio * (vos_pair - vt0 * (slope_n * code_n * step_n - slope_p * code_p * step_p));
        rho = exp(code_n * step_n + code_p * step_p);
        current_ratio = exp(code_n * step_n - code_p * step_p);
        g1 = gain1 * 2.0 * rho / (1.0 + rho);
        vos_later_t = vos_later + vos_later_tc * ($temperature - tref);
        vos = vos_pair_t + vos_later_t / g1;

        // two-pole Miller core: gain into rload, dominant pole at pole, 1/gm of the output device above it
        gmo = 1.0 / rout_hf;
        gain3 = gmo * rout * rload / (rout + rload);
        rx = 1.0 / (`M_TWO_PI * pole * cc * (1.0 + gain3));
        gmx = gain / (gain3 * rx) * g1 / gain1;

        // the miller current is taken from out without loading it, which keeps the zero out of the loop
        I(miller, vss) <+ gmx * (V(inp, inn) + vos) + V(miller, vss) / rx + cc * ddt(V(miller, vss) - V(out, vss));
        I(out, vss) <+ gmo * V(miller, vss) + (V(out, vss) - vmid) / rout;

        // base currents, shared between the sides as the collector currents are at balance
        bias = ib * exp(ib_exp * (1.0 - 1.0 / temp_ratio));
        I(inp, vss) <+ 2.0 * bias * current_ratio / (1.0 + current_ratio);
        I(inn, vss) <+ 2.0 * bias / (1.0 + current_ratio);

        // pin pull-downs
        I(ts, vss) <+ V(ts, vss) / rpull;
        I(tm4, vss) <+ V(tm4, vss) / rpull;
        I(tm3, vss) <+ V(tm3, vss) / rpull;
        I(tm2, vss) <+ V(tm2, vss) / rpull;
        I(tm1, vss) <+ V(tm1, vss) / rpull;
        I(tm0, vss) <+ V(tm0, vss) / rpull;
    end
endmodule
