// Behavioural model of geode-vref: VREF against temperature, trim code and mode.
`include "constants.vams"
`include "disciplines.vams"

module vref_model(VDD, VSS, VREF, LP, TRIM3, TRIM2, TRIM1, TRIM0);
    inout VDD, VSS, VREF, LP, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VDD, VSS, VREF, LP, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical source, filtered;

    // CORE
    parameter real tnom = 300.15 from (0:inf);          // K
    parameter real vg0 = 1.17 from (0:inf);             // V, bandgap at 0 K of VBE1's line
    parameter real vbe0 = 0.52 from (0:inf);            // V, VBE1 at tnom
    parameter real xti = 3.0;                           // curvature of VBE1
    parameter real emitter_ratio = 8.0 from (1:inf);    // Q2 to Q1
    parameter real ratio = 4.0 from (0:inf);            // R2/R1 at code 0
    parameter real unit = 0.025 from [0:inf);           // one trim unit of R2, over R1
    parameter real divider = 0.15385 from [0:inf);      // Ra/Rb
    parameter real offset = 0.0;                        // V at VREF, left by the core and the amplifier at tnom
    parameter real offset_tc = 0.0;                     // V/K

    // OUTPUT
    parameter real rout_lp = 100.0 from (0:inf);        // Ohm
    parameter real rout_fast = 100.0 from (0:inf);
    parameter real pole_lp = 1e4 from (0:inf);          // Hz
    parameter real pole_fast = 1e5 from (0:inf);

    // NOISE AT VREF
    parameter real white_lp = 1e-14 from [0:inf);       // V^2/Hz
    parameter real white_fast = 1e-14 from [0:inf);
    parameter real flicker_lp = 1e-11 from [0:inf);     // V^2/Hz at 1 Hz
    parameter real flicker_fast = 1e-11 from [0:inf);
    parameter real flicker_exp_lp = 1.0 from (0:3);
    parameter real flicker_exp_fast = 1.0 from (0:3);

    real temp, vt, vbe1, ptat, code, vb, vref0, lp, rout, pole;

    analog begin
        temp = $temperature;
        vt = `P_K * temp / `P_Q;

        // Static control pins, read against half the supply
        lp = V(LP, VSS) > 0.5 * V(VDD, VSS) ? 1.0 : 0.0;
        code = (V(TRIM3, VSS) > 0.5 * V(VDD, VSS) ? 8.0 : 0.0)
             + (V(TRIM2, VSS) > 0.5 * V(VDD, VSS) ? 4.0 : 0.0)
             + (V(TRIM1, VSS) > 0.5 * V(VDD, VSS) ? 2.0 : 0.0)
             + (V(TRIM0, VSS) > 0.5 * V(VDD, VSS) ? 1.0 : 0.0);

        // Brokaw core and divider
        vbe1 = vg0 - (vg0 - vbe0) * temp / tnom - xti * vt * ln(temp / tnom);
        ptat = 2.0 * (ratio + unit * code) * vt * ln(emitter_ratio);
        vb = vbe1 + ptat;
        vref0 = vb * (1.0 + divider) + offset + offset_tc * (temp - tnom);

        // Mode
        rout = lp > 0.5 ? rout_lp : rout_fast;
        pole = lp > 0.5 ? pole_lp : pole_fast;

        // Reference with its noise, one pole, then the output resistance
        V(source, VSS) <+ vref0;
        V(source, VSS) <+ white_noise(lp * white_lp + (1.0 - lp) * white_fast, "white");
        V(source, VSS) <+ flicker_noise(lp * flicker_lp, flicker_exp_lp, "flicker_lp");
        V(source, VSS) <+ flicker_noise((1.0 - lp) * flicker_fast, flicker_exp_fast, "flicker_fast");
        I(filtered, VSS) <+ V(filtered, source);
        I(filtered, VSS) <+ ddt(V(filtered, VSS)) / (2.0 * `M_PI * pole);
        I(VREF, filtered) <+ V(VREF, filtered) / rout;
    end
endmodule
