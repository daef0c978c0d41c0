// oshtide-relay, one range of the PA driver as a complex-baseband AM-AM/AM-PM block
`include "constants.vams"
`include "disciplines.vams"

// x = V(in_i) + j V(in_q) is the peak envelope of the wave that the source delivers into a
// matched 50 ohm input, and y = V(out_i) + j V(out_q) that of the voltage on the 50 ohm load.
module oshtide_pa(in_i, in_q, out_i, out_q);
    inout in_i, in_q, out_i, out_q;
    electrical in_i, in_q, out_i, out_q;
    electrical env;

    // envelope pole of the adaptive bias
    parameter real fc = 30e6 from (0:inf);

    // fitted input range (dBm available); the gain is held flat below it and the
    // output power is held above it
    parameter real p_low = -25;
    parameter real p_high = 5 from (p_low:inf);

    // static gain (dB) and phase (deg), polynomials in s = (p - p_mid) / p_half
    parameter real g0 = 0, g1 = 0, g2 = 0, g3 = 0, g4 = 0, g5 = 0, g6 = 0, g7 = 0, g8 = 0;
    parameter real q0 = 0, q1 = 0, q2 = 0, q3 = 0, q4 = 0, q5 = 0, q6 = 0, q7 = 0, q8 = 0;

    // bias term: change of gain (dB) and phase (deg) per dB that the envelope lags the
    // drive, quadratic in s
    parameter real kg0 = 0, kg1 = 0, kg2 = 0;
    parameter real kq0 = 0, kq1 = 0, kq2 = 0;

    real amplitude, p, pe, s, lag, gain_db, phase_deg, scale, held, re, im;

    analog begin
        // The 1 nV floor keeps the derivative finite at zero drive, where Newton starts.
        amplitude = sqrt(V(in_i) * V(in_i) + V(in_q) * V(in_q) + 1e-18);

        // one-pole envelope
        I(env) <+ V(env) - amplitude;
        I(env) <+ ddt(V(env)) / (2 * `M_PI * fc);

        // drive and envelope as available power (dBm) of a peak amplitude on 50 ohm
        p = 20 * log(amplitude) + 10;
        pe = 20 * log(max(V(env), 1e-9)) + 10;

        // static AM-AM and AM-PM at the clamped drive
        s = (min(max(p, p_low), p_high) - (p_high + p_low) / 2) / ((p_high - p_low) / 2);
        gain_db = g0 + s * (g1 + s * (g2 + s * (g3 + s * (g4 + s * (g5 + s * (g6 + s * (g7 + s * g8)))))));
        phase_deg = q0 + s * (q1 + s * (q2 + s * (q3 + s * (q4 + s * (q5 + s * (q6 + s * (q7 + s * q8)))))));

        // bias term, zero when the envelope has settled (pe = p)
        lag = min(max(pe, p_low), p_high) - min(max(p, p_low), p_high);
        gain_db = gain_db + lag * (kg0 + s * (kg1 + s * kg2));
        phase_deg = phase_deg + lag * (kq0 + s * (kq1 + s * kq2));

        // output held at its level above the fitted range
        held = p > p_high ? pow(10, (p_high - p) / 20) : 1;
        scale = pow(10, gain_db / 20) * held;
        re = scale * cos(phase_deg * `M_PI / 180);
        im = scale * sin(phase_deg * `M_PI / 180);

        V(out_i) <+ re * V(in_i) - im * V(in_q);
        V(out_q) <+ im * V(in_i) + re * V(in_q);
    end
endmodule
