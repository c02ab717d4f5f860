// Ludref behavioural model

`include "constants.vams"
`include "disciplines.vams"

module ludref(VDD, VDDD, VSS, EN, T4, T3, T2, T1, T0, VREF);
    inout VDD, VDDD, VSS, EN, T4, T3, T2, T1, T0, VREF;
    electrical VDD, VDDD, VSS, EN, T4, T3, T2, T1, T0, VREF;

    // PTAT branch current, as ln(I_R1 / IREF)
    electrical ptat;
    // onset stages, the second-order wake state and the kick's lag
    electrical onset1, onset2, wake, wake_rate, kick_lag;

    // unit V_BE at I0 and TNOM, and its temperature and current terms
    parameter real VG = 1.06 from (0:2);
    parameter real VBE0 = 0.665 from (0:1.5);
    parameter real ETA = 2.3;
    parameter real NF = 1.0 from (0.5:2);
    parameter real TNF = 0.0;
    parameter real CLOG = 0.0;
    parameter real I0 = 1e-6 from (0:inf);
    parameter real TNOM = 27;

    // collector-substrate leakage of a unit, lost from its current
    parameter real ISUB = 0.0 from [0:inf);
    parameter real EG_SUB = 1.12 from (0:inf);
    parameter real XTI_SUB = 3.3;

    // core units and resistor counts, in w=1u l=2.6u rppd units
    parameter integer Q1_UNITS = 8 from [1:inf);
    parameter integer Q2_UNITS = 92 from [1:inf);
    parameter real RU = 738 from (0:inf);
    parameter real RU_TC1 = 0.0;
    parameter real RU_TC2 = 0.0;
    parameter real R1_UNITS = 106 from (0:inf);
    parameter real R2_UNITS = 470 from (0:inf);
    parameter real TAP_BASE = 184 from (0:inf);
    // R5 segments of this many units in parallel, fed by K2 mirror units
    parameter integer R5_PARALLEL = 2 from [1:inf);
    parameter real R3 = 200 from (0:inf);
    parameter real R3_TC1 = 0.0;
    parameter real R3_TC2 = 0.0;

    // curvature string from Y1 to VSS, 0 for none
    parameter real RC_UNITS = 0 from [0:inf);

    // mirror copies against I2, ludref_curv's copy, and the DVCC's input offset
    parameter real K1 = 3 from (0:inf);
    parameter real KC = 0 from [0:inf);
    parameter real KC_TC1 = 0.0;
    parameter real KC_TC2 = 0.0;
    parameter real K2 = 2 from (0:inf);
    parameter real KX = 1 from (0:inf);
    parameter real VOFF = 0.0;
    parameter real VOFF_TC1 = 0.0;
    parameter real VOFF_TC2 = 0.0;

    // supply
    parameter real LINE = 0.0;
    parameter real VDD0 = 3.3;
    parameter real VDD_MIN = 2.0;
    parameter real VDDD_MIN = 0.8;

    // wake-up: onset time constant, natural frequency, damping and the
    // start-up's overshoot, which decays without ringing
    parameter real TAU_ON = 0.3e-6 from (0:inf);
    parameter real F0 = 300e3 from (0:inf);
    parameter real ZETA = 0.7 from (0:inf);
    parameter real KICK = 0.0 from [0:inf);
    parameter real TAU_KICK = 0.5e-6 from (0:inf);

    // logic decoding width
    parameter real VSMOOTH = 0.02 from (0:inf);

    // branch current scale for the solve
    parameter real IREF = 1.4e-6 from (0:inf);

    real tk, tnomk, dt, ru_t, r1, r2, r3_t, gc, kc_t, voff_t;
    real ir1, ir2, itot, iq1, vy1, vy2, residual;
    integer pass;
    real code, enabled, vref_dc, omega, vth;

    // unit V_BE against current and temperature
    // TNF scales the whole junction voltage, as in the PDK's VBIC card.
    analog function real vbe_unit;
        input current, kelvin, nominal;
        real current, kelvin, nominal;
        real thermal, ratio, leakage, log_ratio;
        begin
            thermal = `P_K * kelvin / `P_Q;
            ratio = kelvin / nominal;
            leakage = ISUB * pow(ratio, XTI_SUB) * exp(EG_SUB * (ratio - 1) / thermal);
            log_ratio = ln(max(current - leakage, 1e-15) / I0);
            vbe_unit = (1 + TNF * (kelvin - nominal))
                * (VG * (1 - ratio) + VBE0 * ratio - ETA * thermal * ln(ratio) + NF * thermal * log_ratio)
                + CLOG * thermal * log_ratio * log_ratio;
        end
    endfunction

    analog function real level;
        input volts, width;
        real volts, width;
        begin
            level = 0.5 * (1 + tanh(volts / width));
        end
    endfunction

    analog begin
        tk = $temperature;
        tnomk = TNOM + `P_CELSIUS0;
        dt = tk - tnomk;

        // resistors, curvature copy and offset at temperature
        ru_t = RU * (1 + RU_TC1 * dt + RU_TC2 * dt * dt);
        r1 = R1_UNITS * ru_t;
        r2 = R2_UNITS * ru_t;
        r3_t = R3 * (1 + R3_TC1 * dt + R3_TC2 * dt * dt);
        gc = RC_UNITS > 0 ? 1 / (RC_UNITS * ru_t) : 0;
        kc_t = KC * (1 + KC_TC1 * dt + KC_TC2 * dt * dt);
        voff_t = VOFF + VOFF_TC1 * dt + VOFF_TC2 * dt * dt;

        // core loop: Q1 takes (K1 + KC) I - V(Y1) / RC, V(Y2) = V_BE1 - KX I R3 - offset,
        // and I = I_R1 + I_R2
        // I_R2 follows I_R1 and V(Y1) follows Q1's current by contractions of
        // about 0.02 and 0.03 a pass, so six passes leave well under 1 ppm.
        // The first pass takes Q1's current without the RC share.
        ir1 = IREF * limexp(V(ptat));
        ir2 = 0.7 / r2;
        vy1 = 0;
        for (pass = 0; pass < 6; pass = pass + 1) begin
            itot = ir1 + ir2;
            iq1 = max((K1 + kc_t) * itot - vy1 * gc, 1e-12);
            vy1 = vbe_unit(iq1 / Q1_UNITS, tk, tnomk);
            vy2 = vy1 - KX * itot * r3_t - voff_t;
            ir2 = max(vy2 / r2, 1e-12);
        end
        itot = ir1 + ir2;

        // delta-VBE across R1: V(Y2) - I_R1 R1 = V_BE2
        residual = vy2 - ir1 * r1 - vbe_unit(ir1 / Q2_UNITS, tk, tnomk);
        I(ptat) <+ -residual / 1e3;

        // trim code from the pins
        vth = 0.5 * V(VDDD, VSS);
        code = 16 * level(V(T4, VSS) - vth, VSMOOTH) + 8 * level(V(T3, VSS) - vth, VSMOOTH)
            + 4 * level(V(T2, VSS) - vth, VSMOOTH) + 2 * level(V(T1, VSS) - vth, VSMOOTH)
            + level(V(T0, VSS) - vth, VSMOOTH);

        // settled output, IOUT = K2 I through TAP_BASE + code segments of RU / R5_PARALLEL
        vref_dc = K2 * itot * (TAP_BASE + code) * ru_t / R5_PARALLEL
            * (1 + LINE * (V(VDD, VSS) - VDD0));

        // enable needs EN, VDDD and VDD
        enabled = level(V(EN, VSS) - vth, VSMOOTH) * level(V(VDDD, VSS) - VDDD_MIN, VSMOOTH)
            * level(V(VDD, VSS) - VDD_MIN, 5 * VSMOOTH);

        // two onset lags, a second-order response and a kick
        omega = 2 * `M_PI * F0;
        I(onset1) <+ V(onset1) - enabled + TAU_ON * ddt(V(onset1));
        I(onset2) <+ V(onset2) - V(onset1) + TAU_ON * ddt(V(onset2));
        I(wake) <+ ddt(V(wake)) / omega - V(wake_rate);
        I(wake_rate) <+ ddt(V(wake_rate)) / omega - (V(onset2) - V(wake)) + 2 * ZETA * V(wake_rate);
        I(kick_lag) <+ V(kick_lag) - V(wake) + TAU_KICK * ddt(V(kick_lag));

        // output
        V(VREF, VSS) <+ vref_dc * (V(wake) + KICK * (V(wake) - V(kick_lag)));
    end
endmodule
