// tolvane monitor channel: the TIA and the three-VDBA lowpass as their small-signal equations
//
// Parameters are those of one corner, measured from the blocks by benches/model.py. Node voltages
// are against vss. Every pole is written as a unit conductance gu with its time constant.

`include "constants.vams"
`include "disciplines.vams"

module tolvane_channel(vdd, vss, iin, vref, out, trim0, trim1, trim2, trim3);
    inout vdd, vss, iin, vref, out;
    input trim0, trim1, trim2, trim3;
    electrical vdd, vss, iin, vref, out, trim0, trim1, trim2, trim3;
    electrical a, da, vin, e1, e2, e3, z1, z2, z3, w1, w2;

    // tia
    parameter real zt = 2.0e3 from (0:inf);         // transimpedance, Ohm
    parameter real f_cl = 7.0e6 from (0:inf);       // closed-loop pole pair, Hz
    parameter real q_cl = 0.6 from (0:inf);
    parameter real f_out = 5.0e6 from (0:inf);      // output pole Ro Co, Hz
    parameter real r_in = 1.0 from (0:inf);         // input resistance, Ohm
    parameter real vos_tia = 0.0;                   // at vin, V

    // vdba: i_z = alpha gm (v_p - v_n) through the excess-phase pole, w = beta (v_z - vsh)
    parameter real gm1 = 193e-6 from (0:inf);       // at the nominal code (dac ratio 1.000), S
    parameter real gm2 = 193e-6 from (0:inf);
    parameter real gm3 = 193e-6 from (0:inf);
    parameter real alpha1 = 1.0 from (0:inf);
    parameter real alpha2 = 1.0 from (0:inf);
    parameter real alpha3 = 1.0 from (0:inf);
    parameter real f_ex1 = 100e6 from (0:inf);      // excess phase as a pole, Hz
    parameter real f_ex2 = 100e6 from (0:inf);
    parameter real f_ex3 = 100e6 from (0:inf);
    parameter real cz1 = 32e-12 from (0:inf);       // z node to vss, F
    parameter real cz2 = 16e-12 from (0:inf);
    parameter real cz3 = 8e-12 from (0:inf);
    parameter real gz1 = 0.0 from [0:inf);          // z node conductance, S
    parameter real gz2 = 0.0 from [0:inf);
    parameter real gz3 = 0.0 from [0:inf);
    parameter real zq1 = 2.0;                       // z level at which gz carries no current, V
    parameter real zq2 = 2.0;
    parameter real zq3 = 2.0;
    parameter real beta1 = 1.0 from (0:inf);
    parameter real beta2 = 1.0 from (0:inf);
    parameter real beta3 = 1.0 from (0:inf);
    parameter real vsh1 = 0.6;                      // follower level shift, V
    parameter real vsh2 = 0.6;
    parameter real vsh3 = 0.6;
    parameter real ro1 = 5e3 from (0:inf);          // follower output resistance, Ohm
    parameter real ro2 = 5e3 from (0:inf);
    parameter real ro3 = 1e3 from (0:inf);
    parameter real cw1 = 0.1e-12 from [0:inf);      // w node to vss, F
    parameter real cw2 = 0.1e-12 from [0:inf);
    parameter real cw3 = 0.1e-12 from [0:inf);      // out, without the host's load
    parameter real vos1 = 0.0;                      // vdba1 input offset, V

    // trim dac and supply
    parameter real dac_fixed = 0.692;
    parameter real dac_unit = 0.044;
    parameter real idd = 234e-6 from [0:inf);

    real gu, code, ratio, iph;

    analog begin
        gu = 1e-3;

        // static trim pins, high above half the supply
        code = 0;
        if (V(trim0, vss) > 0.5 * V(vdd, vss)) code = code + 1;
        if (V(trim1, vss) > 0.5 * V(vdd, vss)) code = code + 2;
        if (V(trim2, vss) > 0.5 * V(vdd, vss)) code = code + 4;
        if (V(trim3, vss) > 0.5 * V(vdd, vss)) code = code + 8;
        ratio = dac_fixed + dac_unit * code;

        I(vdd, vss) <+ idd;

        // tia: iin held at vref, the photocurrent drawn out of iin comes back as Zt x Iph through
        // the closed loop's pole pair (da carries a' / w_cl)
        I(iin, vss) <+ (V(iin, vss) - V(vref, vss)) / r_in;
        iph = (V(vref, vss) - V(iin, vss)) / r_in;
        I(a, vss) <+ gu * (V(a, vss) - V(vref, vss) - zt * iph - vos_tia);
        I(a, vss) <+ gu * V(da, vss) / q_cl + ddt(gu * V(da, vss) / (`M_TWO_PI * f_cl));
        I(da, vss) <+ gu * V(da, vss) - ddt(gu * V(a, vss) / (`M_TWO_PI * f_cl));
        I(vin, vss) <+ gu * (V(vin, vss) - V(a, vss));
        I(vin, vss) <+ ddt(gu * V(vin, vss) / (`M_TWO_PI * f_out));

        // vdba1: p = vin, n = out
        I(e1, vss) <+ gu * (V(e1, vss) - V(vin, out) - vos1) + ddt(gu * V(e1, vss) / (`M_TWO_PI * f_ex1));
        I(z1, vss) <+ -alpha1 * gm1 * ratio * V(e1, vss) + gz1 * (V(z1, vss) - zq1) + ddt(cz1 * V(z1, vss));
        I(w1, vss) <+ (V(w1, vss) - beta1 * (V(z1, vss) - vsh1)) / ro1 + ddt(cw1 * V(w1, vss));

        // vdba2: p = w1, n = out
        I(e2, vss) <+ gu * (V(e2, vss) - V(w1, out)) + ddt(gu * V(e2, vss) / (`M_TWO_PI * f_ex2));
        I(z2, vss) <+ -alpha2 * gm2 * ratio * V(e2, vss) + gz2 * (V(z2, vss) - zq2) + ddt(cz2 * V(z2, vss));
        I(w2, vss) <+ (V(w2, vss) - beta2 * (V(z2, vss) - vsh2)) / ro2 + ddt(cw2 * V(w2, vss));

        // vdba3: p = w2, n = out, w = out
        I(e3, vss) <+ gu * (V(e3, vss) - V(w2, out)) + ddt(gu * V(e3, vss) / (`M_TWO_PI * f_ex3));
        I(z3, vss) <+ -alpha3 * gm3 * ratio * V(e3, vss) + gz3 * (V(z3, vss) - zq3) + ddt(cz3 * V(z3, vss));
        I(out, vss) <+ (V(out, vss) - beta3 * (V(z3, vss) - vsh3)) / ro3 + ddt(cw3 * V(out, vss));
    end
endmodule
