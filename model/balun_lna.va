// Behavioural model of the CG-CS noise-cancelling balun-LNA, small signal with a third-order term and bounded path currents.
`include "constants.vams"
`include "disciplines.vams"

module balun_lna(RF_IN, OUT_P, OUT_N, EN, TRIM0, TRIM1, VDD, VSS);
    inout RF_IN, OUT_P, OUT_N, EN, TRIM0, TRIM1, VDD, VSS;
    electrical RF_IN, OUT_P, OUT_N, EN, TRIM0, TRIM1, VDD, VSS;
    electrical CG, CS;  // input as each path sees it, after the path's own lag
    electrical NL;      // input level, low-passed
    electrical LP, LN;  // output levels, low-passed

    // SMOOTH LIMITS
    // soft_plus is ln(1 + exp(y / width)) * width, written so that exp never overflows.
    analog function real soft_plus;
        input y, width;
        real y, width;
        soft_plus = max(y, 0) + width * ln(1 + exp(-abs(y) / width));
    endfunction

    analog function real soft_clip;
        input x, low, high, width_low, width_high;
        real x, low, high, width_low, width_high;
        soft_clip = x + soft_plus(low - x, width_low) - soft_plus(x - high, width_high);
    endfunction

    // Nearest root on the side given (+1 or -1) of a + 2 b v + 3 c v^2, the slope of a v + b v^2 + c v^3,
    // or 10 V on that side where the cubic keeps rising.
    analog function real turning_point;
        input a, b, c, side;
        real a, b, c, side, disc, q, root1, root2, found;
        begin
            found = side * 10;
            disc = b * b - 3 * a * c;
            if (disc >= 0) begin
                q = -(b + (b >= 0 ? 1 : -1) * sqrt(disc));
                if (q != 0) begin
                    root1 = a / q;
                    if (root1 * side > 1e-6 && abs(root1) < abs(found))
                        found = root1;
                    if (c != 0) begin
                        root2 = q / (3 * c);
                        if (root2 * side > 1e-6 && abs(root2) < abs(found))
                            found = root2;
                    end
                end
            end
            turning_point = found;
        end
    endfunction

    // Each polynomial is held between its turning points, where its device has cut off, so that no
    // path turns back on itself and the input conductance never goes negative.
    analog function real held;
        input v, a, b, c, share;
        real v, a, b, c, share, low, high;
        begin
            low = turning_point(a, b, c, -1);
            high = turning_point(a, b, c, 1);
            held = soft_clip(v, low, high, -low * share, high * share);
        end
    endfunction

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
    parameter real V_KNEE_P = 0.6 from [0:inf);  // lowest output level with the cascode saturated
    parameter real V_KNEE_N = 0.4 from [0:inf);

    // OUTPUT SWING
    // Current sunk at each output for its swing w and its path's input u, beyond the linear load:
    // w^2, w^3, u w, u^2 w and u w^2, in A/V^2 and A/V^3.
    parameter real GW2_P = 0;
    parameter real GW3_P = 0;
    parameter real GUW_P = 0;
    parameter real GUUW_P = 0;
    parameter real GUWW_P = 0;
    parameter real GW2_N = 0;
    parameter real GW3_N = 0;
    parameter real GUW_N = 0;
    parameter real GUUW_N = 0;
    parameter real GUWW_N = 0;
    parameter real GUW_IN = 0;                   // current drawn at RF_IN for the input and the OUT_P swing, A/V^2

    // SUPPLY AND PINS
    parameter real I_DD = 3e-3 from [0:inf);     // supply current besides the two loads
    parameter real I_OFF = 0 from [0:inf);       // supply current with EN low
    parameter real TRIM_G0 = 0;                  // relative change of both paths with TRIM0 high
    parameter real TRIM_G1 = 0;                  // relative change of both paths with TRIM1 high
    parameter real TRIM_REF = 2;                 // trim code of the card, TRIM1 * 2 + TRIM0
    parameter real V_EDGE = 0.05 from (0:inf);   // width of the pin decoding
    parameter real TAU_NL = 1.6e-6 from (0:inf); // high pass ahead of the input polynomial, 100 kHz

    // The knee of every limit is 1/128 of its branch's quiescent current, or of the distance to its
    // turning point. It is never taken from the supply, which source stepping takes near zero.
    localparam real EDGE = 1.0 / 128;

    real on, bit0, bit1, trim, v_in, v_ac, v_cg, v_cs, vdd, u_in, u_cg, u_cs, high_p, high_n, width_p, width_n;
    real w_p, w_n, swing_p, swing_n;

    analog begin
        // STATIC PINS
        vdd = V(VDD, VSS);
        on = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / V_EDGE));
        bit0 = 0.5 * (1 + tanh((V(TRIM0, VSS) - 0.5 * vdd) / V_EDGE));
        bit1 = 0.5 * (1 + tanh((V(TRIM1, VSS) - 0.5 * vdd) / V_EDGE));
        trim = (1 + TRIM_G0 * bit0 + TRIM_G1 * bit1)
             / (1 + TRIM_G0 * (TRIM_REF - 2 * floor(TRIM_REF / 2)) + TRIM_G1 * floor(TRIM_REF / 2));

        // PATH LAGS
        v_in = V(RF_IN, VSS) - V_IN;
        I(CG, VSS) <+ V(CG, VSS) - v_in + TAU_CG * ddt(V(CG, VSS));
        I(CS, VSS) <+ V(CS, VSS) - v_in + TAU_CS * ddt(V(CS, VSS));
        v_cg = V(CG, VSS);
        v_cs = V(CS, VSS);
        u_cg = held(v_cg, G_CG, G2_CG, G3_CG, EDGE);
        u_cs = held(v_cs, G_CS, G2_CS, G3_CS, EDGE);

        // INPUT ADMITTANCE
        // The polynomial terms of the input act on the pin voltage less its 100 kHz low pass, so that
        // the pin has one operating point with the DC block open. A plain cubic has a second root
        // near 1.7 V. With EN low the pin keeps only its capacitance and a leak that holds its level.
        // They are the CG device's own distortion current, so they take the CG path's lag.
        I(NL, VSS) <+ V(NL, VSS) - v_in + TAU_NL * ddt(V(NL, VSS));
        v_ac = v_cg - V(NL, VSS);
        u_in = held(v_ac, G_M, G2_IN, G3_IN, EDGE);
        I(RF_IN, VSS) <+ (on * G_M + 1e-9) * v_in + on * (G2_IN * u_in * u_in + G3_IN * u_in * u_in * u_in)
                         + C_IN * ddt(V(RF_IN, VSS));
        I(RF_IN, VSS) <+ white_noise(on * S_IN, "input");

        // BRANCH LIMITS
        // A branch carries no less than zero, and no more than pulls its output down to the knee
        // through its load.
        high_p = (vdd - V_KNEE_P) / R_P;
        high_n = (vdd - V_KNEE_N) / R_N;
        width_p = EDGE * max(I_P, 1e-6);
        width_n = EDGE * max(I_N, 1e-6);

        // OUTPUT SWING
        // The swing is the output less its 100 kHz low pass, as at the input, so that these terms
        // leave the operating point and the small-signal gain alone.
        I(LP, VSS) <+ V(LP, VSS) - V(OUT_P, VSS) + TAU_NL * ddt(V(LP, VSS));
        I(LN, VSS) <+ V(LN, VSS) - V(OUT_N, VSS) + TAU_NL * ddt(V(LN, VSS));
        w_p = V(OUT_P, LP);
        w_n = V(OUT_N, LN);
        swing_p = (GW2_P + GW3_P * w_p) * w_p * w_p + (GUW_P + GUUW_P * u_cg + GUWW_P * w_p) * u_cg * w_p;
        swing_n = (GW2_N + GW3_N * w_n) * w_n * w_n + (GUW_N + GUUW_N * u_cs + GUWW_N * w_n) * u_cs * w_n;

        // INPUT SWING
        // OUT_P moves the CG device's drain through the cascode, and that device's current leaves RF_IN.
        I(RF_IN, VSS) <+ on * GUW_IN * u_in * w_p;

        // CG PATH
        // The CG noise current runs from the drain side to the input node, as the channel noise of
        // the CG device does, so the CS path sees it at RF_IN and cancels it at the outputs.
        I(OUT_P, VSS) <+ on * soft_clip(I_P - trim * (G_CG * u_cg + G2_CG * u_cg * u_cg + G3_CG * u_cg * u_cg * u_cg)
                                        + swing_p, 0, high_p, width_p, width_p);
        I(OUT_P, RF_IN) <+ white_noise(on * S_CG, "cg");

        // CS PATH
        I(OUT_N, VSS) <+ on * soft_clip(I_N + trim * (G_CS * u_cs + G2_CS * u_cs * u_cs + G3_CS * u_cs * u_cs * u_cs)
                                        + swing_n, 0, high_n, width_n, width_n);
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
