// Behavioural model of the Licurve curvature-corrected 1.200 V bandgap reference.
`include "disciplines.vams"
`include "constants.vams"

module licurve(vdd, vss, vref, range, trim0, trim1, trim2, trim3, trim4);
    inout vdd, vss, vref;
    input range, trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, vref, range, trim0, trim1, trim2, trim3, trim4;
    electrical rise;                                       // carries the rising noise

    // EXPANSION POINT
    parameter real t0 = 308.15 from (0:inf);              // K
    parameter real vdd_fit = 1.8 from (0:inf);            // supply of the parameter runs

    // Q3
    parameter real vbe_ref = 0.65 from (0:inf);           // VBE3 at t0 and i_ref
    parameter real i_ref = 10e-6 from (0:inf);
    parameter real eta = 3.0;
    parameter real eg_offset = 0.0;                        // added to EG's constant term

    // LADDER
    // R_B and one tap step against T, r(T) = r0 (1 + tc1 x + tc2 x^2) with x = (T - t0) / 100 K
    parameter real r_base0 = 44e3 from (0:inf);
    parameter real r_base_tc1 = 0.0;
    parameter real r_base_tc2 = 0.0;
    parameter real r_step0 = 8.8e3 from (0:inf);
    parameter real r_step_tc1 = 0.0;
    parameter real r_step_tc2 = 0.0;

    // CURRENTS
    // a * I_core = i_core0 (T / t0) (1 + p1 x + p2 x^2), I_C = a * I_core * ratio(x), one ratio a range
    parameter real i_core0 = 10e-6 from (0:inf);
    parameter real core_p1 = 0.0;
    parameter real core_p2 = 0.0;
    parameter real ratio_a0 = 0.2;
    parameter real ratio_a1 = 0.0;
    parameter real ratio_a2 = 0.0;
    parameter real ratio_a3 = 0.0;
    parameter real ratio_b0 = 0.2;
    parameter real ratio_b1 = 0.0;
    parameter real ratio_b2 = 0.0;
    parameter real ratio_b3 = 0.0;

    // SUPPLY
    parameter real line = 0.0;                             // dVREF/dVDD at DC
    parameter real tau_supply = 0.0 from [0:inf);          // zero of the supply path, s
    parameter real idd0 = 50e-6;                           // supply current at t0 and vdd_fit
    parameter real idd1 = 0.0;
    parameter real idd2 = 0.0;
    parameter real gdd = 0.0;                              // dIDD/dVDD

    // OUTPUT
    parameter real r_out0 = 50e3 from (0:inf);            // output resistance at code 0
    parameter real noise_white = 1e-13 from [0:inf);       // V^2/Hz
    parameter real noise_flicker = 0.0 from [0:inf);       // V^2, density noise_flicker / f
    parameter real noise_rise = 0.0 from [0:inf);          // V^2/Hz^3, density noise_rise f^2
    parameter real c_fit = 5e-12 from (0:inf);             // load of the parameter runs, shapes the rising noise

    // LOGIC INPUTS
    parameter real v_switch = 0.02 from (0:inf);           // width of the smooth input threshold

    // INTERNAL
    real temp, x, vt, eg, eg0;
    real r_base, r_step, r_out;
    real i_core, ratio_a, ratio_b, ratio, i_c, i2;
    real half, range_b, code, vbe3, vref_dc, vint, idd;

    analog begin
        temp = $temperature;
        x = (temp - t0) / 100.0;
        vt = $vt(temp);

        // bandgap law, EG(T) = 1.1785 - 9.025e-5 T - 3.05e-7 T^2
        eg = 1.1785 + eg_offset - 9.025e-5 * temp - 3.05e-7 * temp * temp;
        eg0 = 1.1785 + eg_offset - 9.025e-5 * t0 - 3.05e-7 * t0 * t0;

        // pins against half the supply
        half = 0.5 * V(vdd, vss);
        range_b = 0.5 * (1.0 + tanh((V(range, vss) - half) / v_switch));
        code = 0.5 * (1.0 + tanh((V(trim0, vss) - half) / v_switch))
             + 1.0 * (1.0 + tanh((V(trim1, vss) - half) / v_switch))
             + 2.0 * (1.0 + tanh((V(trim2, vss) - half) / v_switch))
             + 4.0 * (1.0 + tanh((V(trim3, vss) - half) / v_switch))
             + 8.0 * (1.0 + tanh((V(trim4, vss) - half) / v_switch));

        // ladder
        r_base = r_base0 * (1.0 + r_base_tc1 * x + r_base_tc2 * x * x);
        r_step = r_step0 * (1.0 + r_step_tc1 * x + r_step_tc2 * x * x);
        r_out = r_out0 + code * r_step;

        // core share and correction
        i_core = i_core0 * (temp / t0) * (1.0 + core_p1 * x + core_p2 * x * x);
        ratio_a = ratio_a0 + x * (ratio_a1 + x * (ratio_a2 + x * ratio_a3));
        ratio_b = ratio_b0 + x * (ratio_b1 + x * (ratio_b2 + x * ratio_b3));
        ratio = ratio_a + range_b * (ratio_b - ratio_a);
        i_c = i_core * ratio;
        i2 = i_core + i_c;

        // VBE3 from the Taylor expansion with the T ln T term
        vbe3 = eg - (temp / t0) * (eg0 - vbe_ref) - eta * vt * ln(temp / t0) + vt * ln(i2 / i_ref);

        // VREF = VBE3 + R_B I2 + R_k(code) I_C
        vref_dc = vbe3 + r_base * i2 + code * r_step * i_c;
        vint = vref_dc + line * (V(vdd, vss) - vdd_fit) + line * tau_supply * ddt(V(vdd, vss));

        // output through r_out
        I(vref, vss) <+ (V(vref, vss) - vint) / r_out;
        I(vref, vss) <+ white_noise(noise_white / (r_out * r_out), "white");
        I(vref, vss) <+ flicker_noise(noise_flicker / (r_out * r_out), 1.0, "flicker");

        // White noise on a 1 ohm node, differentiated into the output, rises as f^2. The node's own
        // pole at the output pole of the parameter runs turns it down again above that pole.
        I(rise, vss) <+ V(rise, vss) + r_out * c_fit * ddt(V(rise, vss));
        I(rise, vss) <+ white_noise(noise_rise / (4.0 * `M_PI * `M_PI), "rise");
        I(vref, vss) <+ ddt(V(rise, vss)) / r_out;

        // supply current
        idd = idd0 * (1.0 + idd1 * x + idd2 * x * x) + gdd * (V(vdd, vss) - vdd_fit);
        I(vdd, vss) <+ idd;
    end
endmodule
