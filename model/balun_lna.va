// Behavioural model of the CG-CS noise-cancelling balun-LNA, small signal with a third-order term.
`include "constants.vams"
`include "disciplines.vams"

module balun_lna(RF_IN, OUT_P, OUT_N, EN, TRIM0, TRIM1, VDD, VSS);
    inout RF_IN, OUT_P, OUT_N, EN, TRIM0, TRIM1, VDD, VSS;
    electrical RF_IN, OUT_P, OUT_N, EN, TRIM0, TRIM1, VDD, VSS;
    electrical CG, CS;  // input as each path sees it, after the path's own lag
    electrical NL;      // input level, low-passed

    // INPUT
    parameter real V_IN = 0.4 from (0:inf);      // RF_IN level, V
    parameter real G_M = 20e-3 from (0:inf);     // input conductance, CG device and sink
    parameter real G2_IN = 0;                    // second- and third-order input current, A/V^2, A/V^3
    parameter real G3_IN = 0;
    parameter real C_IN = 1e-12 from [0:inf);
    parameter real S_IN = 0 from [0:inf);        // input-node noise current, A^2/Hz

    // CG PATH
    parameter real G_CG = 18e-3 from [0:inf);    // current into OUT_P per volt at RF_IN
    parameter real G2_CG = 0;                    // second- and third-order coefficients
    parameter real G3_CG = 0;
    parameter real TAU_CG = 0 from [0:inf);
    parameter real S_CG = 0 from [0:inf);        // CG channel and boost noise, A^2/Hz, OUT_P to RF_IN

    // CS PATH
    parameter real G_CS = 20e-3 from [0:inf);    // current out of OUT_N per volt at RF_IN
    parameter real G2_CS = 0;
    parameter real G3_CS = 0;
    parameter real TAU_CS = 0 from [0:inf);
    parameter real S_CS = 0 from [0:inf);        // CS and bleeder noise at OUT_N, A^2/Hz

    // LOADS
    parameter real R_P = 450 from (0:inf);
    parameter real R_N = 450 from (0:inf);
    parameter real C_P = 0 from [0:inf);
    parameter real C_N = 0 from [0:inf);
    parameter real S_P = 0 from [0:inf);         // load and cascode noise, A^2/Hz
    parameter real S_N = 0 from [0:inf);
    parameter real I_P = 1e-3 from [0:inf);      // quiescent sink at OUT_P
    parameter real I_N = 1e-3 from [0:inf);

    // SUPPLY AND PINS
    parameter real I_DD = 3e-3 from [0:inf);     // supply current besides the two loads
    parameter real I_OFF = 0 from [0:inf);       // supply current with EN low
    parameter real TRIM_G0 = 0;                  // relative change of both paths with TRIM0 high
    parameter real TRIM_G1 = 0;                  // relative change of both paths with TRIM1 high
    parameter real TRIM_REF = 2;                 // trim code of the card, TRIM1 * 2 + TRIM0
    parameter real V_EDGE = 0.05 from (0:inf);   // width of the pin decoding
    parameter real TAU_NL = 1.6e-6 from (0:inf); // high pass ahead of the input polynomial, 100 kHz

    real on, bit0, bit1, trim, v_in, v_ac, v_cg, v_cs, vdd;

    analog begin
        // STATIC PINS
        vdd = V(VDD, VSS);
        on = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / V_EDGE));
        bit0 = 0.5 * (1 + tanh((V(TRIM0, VSS) - 0.5 * vdd) / V_EDGE));
        bit1 = 0.5 * (1 + tanh((V(TRIM1, VSS) - 0.5 * vdd) / V_EDGE));
        trim = (1 + TRIM_G0 * bit0 + TRIM_G1 * bit1)
             / (1 + TRIM_G0 * (TRIM_REF - 2 * floor(TRIM_REF / 2)) + TRIM_G1 * floor(TRIM_REF / 2));

        // INPUT ADMITTANCE
        // The polynomial terms of the input act on the pin voltage less its 100 kHz low pass, so that
        // the pin has one operating point with the DC block open. A plain cubic has a second root
        // near 1.7 V. With EN low the pin keeps only its capacitance and a leak that holds its level.
        v_in = V(RF_IN, VSS) - V_IN;
        I(NL, VSS) <+ V(NL, VSS) - v_in + TAU_NL * ddt(V(NL, VSS));
        v_ac = v_in - V(NL, VSS);
        I(RF_IN, VSS) <+ (on * G_M + 1e-9) * v_in + on * (G2_IN * v_ac * v_ac + G3_IN * v_ac * v_ac * v_ac)
                         + C_IN * ddt(V(RF_IN, VSS));
        I(RF_IN, VSS) <+ white_noise(on * S_IN, "input");

        // PATH LAGS
        I(CG, VSS) <+ V(CG, VSS) - v_in + TAU_CG * ddt(V(CG, VSS));
        I(CS, VSS) <+ V(CS, VSS) - v_in + TAU_CS * ddt(V(CS, VSS));
        v_cg = V(CG, VSS);
        v_cs = V(CS, VSS);

        // CG PATH
        // The CG noise current runs from the drain side to the input node, as the channel noise of
        // the CG device does, so the CS path sees it at RF_IN and cancels it at the outputs.
        I(OUT_P, VSS) <+ on * (I_P - trim * (G_CG * v_cg + G2_CG * v_cg * v_cg + G3_CG * v_cg * v_cg * v_cg));
        I(OUT_P, RF_IN) <+ white_noise(on * S_CG, "cg");

        // CS PATH
        I(OUT_N, VSS) <+ on * (I_N + trim * (G_CS * v_cs + G2_CS * v_cs * v_cs + G3_CS * v_cs * v_cs * v_cs));
        I(OUT_N, VSS) <+ white_noise(on * S_CS, "cs");

        // LOADS
        I(VDD, OUT_P) <+ V(VDD, OUT_P) / R_P;
        I(VDD, OUT_N) <+ V(VDD, OUT_N) / R_N;
        I(OUT_P, VSS) <+ C_P * ddt(V(OUT_P, VSS)) + white_noise(on * S_P, "load_p");
        I(OUT_N, VSS) <+ C_N * ddt(V(OUT_N, VSS)) + white_noise(on * S_N, "load_n");

        // SUPPLY
        I(VDD, VSS) <+ on * I_DD + (1 - on) * I_OFF;
    end
endmodule
