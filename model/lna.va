// UWB LNA two-port model

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical series, shunt, coil_in, lossy, core1, core2, core3, cube, out, pk;
    electrical follow1, follow2, follow3, follow_cube, thevenin;
    electrical noise_inm2, noise_in2, noise_in4, noise_in4d;
    electrical noise_fm2, noise_f2, noise_f4, noise_f4d;

    // frequency that scales s and at which the third-order phases hold
    parameter real f0 = 5e9 from (0:inf);

    // trim code and gain mode (lg = 1 is low gain)
    (* type="instance" *) parameter real code = 15 from [0:15];
    (* type="instance" *) parameter integer lg = 0 from [0:1];

    // Values at codes 0, 8 and 15 in normal gain (_n) and low gain (_l)

    // input network: R_s + s*L_s to shunt, where (R_p + s*L_p), G_p, C_p and (R_x + 1/(s*C_x))
    parameter real r_s_n0 = 1, r_s_n8 = 1, r_s_n15 = 1, r_s_l0 = 1, r_s_l8 = 1, r_s_l15 = 1;
    parameter real l_s_n0 = 0.3n, l_s_n8 = 0.3n, l_s_n15 = 0.3n;
    parameter real l_s_l0 = 0.3n, l_s_l8 = 0.3n, l_s_l15 = 0.3n;
    parameter real r_p_n0 = 10, r_p_n8 = 10, r_p_n15 = 10, r_p_l0 = 10, r_p_l8 = 10, r_p_l15 = 10;
    parameter real l_p_n0 = 2n, l_p_n8 = 2n, l_p_n15 = 2n, l_p_l0 = 2n, l_p_l8 = 2n, l_p_l15 = 2n;
    parameter real g_p_n0 = 0.01, g_p_n8 = 0.01, g_p_n15 = 0.01;
    parameter real g_p_l0 = 0.01, g_p_l8 = 0.01, g_p_l15 = 0.01;
    parameter real c_p_n0 = 0.2p, c_p_n8 = 0.2p, c_p_n15 = 0.2p;
    parameter real c_p_l0 = 0.2p, c_p_l8 = 0.2p, c_p_l15 = 0.2p;
    parameter real r_x_n0 = 20, r_x_n8 = 20, r_x_n15 = 20, r_x_l0 = 20, r_x_l8 = 20, r_x_l15 = 20;
    parameter real c_x_n0 = 1p, c_x_n8 = 1p, c_x_n15 = 1p, c_x_l0 = 1p, c_x_l8 = 1p, c_x_l15 = 1p;

    // core transconductance Gm(s) = (b0 + b1*s + b2*s^2)/(1 + a1*s + a2*s^2), s = j*f/f0,
    // current drawn from out
    parameter real gm_b0_n0 = 0.08, gm_b0_n8 = 0.08, gm_b0_n15 = 0.08;
    parameter real gm_b0_l0 = 0.08, gm_b0_l8 = 0.08, gm_b0_l15 = 0.08;
    parameter real gm_b1_n0 = 0, gm_b1_n8 = 0, gm_b1_n15 = 0;
    parameter real gm_b1_l0 = 0, gm_b1_l8 = 0, gm_b1_l15 = 0;
    parameter real gm_b2_n0 = 0, gm_b2_n8 = 0, gm_b2_n15 = 0;
    parameter real gm_b2_l0 = 0, gm_b2_l8 = 0, gm_b2_l15 = 0;
    parameter real gm_a1_n0 = 0, gm_a1_n8 = 0, gm_a1_n15 = 0;
    parameter real gm_a1_l0 = 0, gm_a1_l8 = 0, gm_a1_l15 = 0;
    parameter real gm_a2_n0 = 0, gm_a2_n8 = 0, gm_a2_n15 = 0;
    parameter real gm_a2_l0 = 0, gm_a2_l8 = 0, gm_a2_l15 = 0;

    // input noise current density in_cm2*(f0/f)^2 + in_c0 + in_c2*(f/f0)^2 + in_c4*(f/f0)^4, A^2/Hz
    parameter real in_cm2_n0 = 0, in_cm2_n8 = 0, in_cm2_n15 = 0;
    parameter real in_cm2_l0 = 0, in_cm2_l8 = 0, in_cm2_l15 = 0;
    parameter real in_c0_n0 = 0, in_c0_n8 = 0, in_c0_n15 = 0;
    parameter real in_c0_l0 = 0, in_c0_l8 = 0, in_c0_l15 = 0;
    parameter real in_c2_n0 = 0, in_c2_n8 = 0, in_c2_n15 = 0;
    parameter real in_c2_l0 = 0, in_c2_l8 = 0, in_c2_l15 = 0;
    parameter real in_c4_n0 = 0, in_c4_n8 = 0, in_c4_n15 = 0;
    parameter real in_c4_l0 = 0, in_c4_l8 = 0, in_c4_l15 = 0;

    // core third-order term at f0, fitted at code 15 in normal gain
    parameter real gm3 = 0;
    parameter real gm3_deg = 0 from [-180:180];

    // load: R_L + s*L_pk, in parallel with R_D and C_out
    parameter real r_l_n = 25, r_l_l = 25 from (0:inf);
    parameter real l_pk_n = 4.4n, l_pk_l = 4.4n from (0:inf);
    parameter real r_d_n = 260, r_d_l = 260 from (0:inf);
    parameter real c_out_n = 0.2p, c_out_l = 0.2p from [0:inf);

    // follower: open-circuit gain A_F(s) of the same form as Gm(s), behind R_o
    parameter real af_b0_n = 0.8, af_b0_l = 0.8;
    parameter real af_b1_n = 0, af_b1_l = 0, af_b2_n = 0, af_b2_l = 0;
    parameter real af_a1_n = 0, af_a1_l = 0, af_a2_n = 0, af_a2_l = 0;
    parameter real r_o_n = 20, r_o_l = 20 from (0:inf);

    // follower third-order term at f0, fitted in normal gain
    parameter real a_f3 = 0;
    parameter real a_f3_deg = 0 from [-180:180];

    // follower noise voltage density of the input's form, V^2/Hz
    parameter real en_cm2_n = 0, en_cm2_l = 0, en_c0_n = 0, en_c0_l = 0;
    parameter real en_c2_n = 0, en_c2_l = 0, en_c4_n = 0, en_c4_l = 0;

    real w0, sign3, sign_f3, tau3, tau_f3;
    real r_s, l_s, r_p, l_p, g_p, c_p, r_x, c_x;
    real gm_b0, gm_b1, gm_b2, gm_a1, gm_a2, in_cm2, in_c0, in_c2, in_c4;
    real r_l, l_pk, r_d, c_out, af_b0, af_b1, af_b2, af_a1, af_a2, r_o, en_cm2, en_c0, en_c2, en_c4;

    // Quadratic in the code through its values at codes 0, 8 and 15, in the selected mode
    analog function real by_code;
        input x, low, n0, n8, n15, l0, l8, l15;
        real x, low, n0, n8, n15, l0, l8, l15, v0, v8, v15;
        begin
            v0 = (low > 0.5) ? l0 : n0;
            v8 = (low > 0.5) ? l8 : n8;
            v15 = (low > 0.5) ? l15 : n15;
            by_code = v0 * (x - 8) * (x - 15) / 120 - v8 * x * (x - 15) / 56
                      + v15 * x * (x - 8) / 105;
        end
    endfunction

    // The same law on the logarithm, so that an element value stays positive between codes
    analog function real positive_by_code;
        input x, low, n0, n8, n15, l0, l8, l15;
        real x, low, n0, n8, n15, l0, l8, l15;
        begin
            positive_by_code = exp(by_code(x, low, ln(n0), ln(n8), ln(n15), ln(l0), ln(l8),
                                           ln(l15)));
        end
    endfunction

    // An all-pass section (1 - s*tau)/(1 + s*tau) gives a lag of 0 to 180 degrees at f0 with
    // unit gain, and a sign flip covers the rest of the circle. No delay element is used because
    // OpenVAF has no working absdelay.
    analog function real lag_tau;
        input phase_deg, omega;
        real phase_deg, omega, lag;
        begin
            lag = (phase_deg > 0) ? 180 - phase_deg : -phase_deg;
            lag_tau = tan(lag * `M_PI / 360) / omega;
        end
    endfunction

    analog begin
        w0 = 2 * `M_PI * f0;
        sign3 = (gm3_deg > 0) ? -1 : 1;
        sign_f3 = (a_f3_deg > 0) ? -1 : 1;
        tau3 = lag_tau(gm3_deg, w0);
        tau_f3 = lag_tau(a_f3_deg, w0);

        // values at this code and mode
        r_s = positive_by_code(code, lg, r_s_n0, r_s_n8, r_s_n15, r_s_l0, r_s_l8, r_s_l15);
        l_s = positive_by_code(code, lg, l_s_n0, l_s_n8, l_s_n15, l_s_l0, l_s_l8, l_s_l15);
        r_p = positive_by_code(code, lg, r_p_n0, r_p_n8, r_p_n15, r_p_l0, r_p_l8, r_p_l15);
        l_p = positive_by_code(code, lg, l_p_n0, l_p_n8, l_p_n15, l_p_l0, l_p_l8, l_p_l15);
        g_p = positive_by_code(code, lg, g_p_n0, g_p_n8, g_p_n15, g_p_l0, g_p_l8, g_p_l15);
        c_p = positive_by_code(code, lg, c_p_n0, c_p_n8, c_p_n15, c_p_l0, c_p_l8, c_p_l15);
        r_x = positive_by_code(code, lg, r_x_n0, r_x_n8, r_x_n15, r_x_l0, r_x_l8, r_x_l15);
        c_x = positive_by_code(code, lg, c_x_n0, c_x_n8, c_x_n15, c_x_l0, c_x_l8, c_x_l15);
        gm_b0 = by_code(code, lg, gm_b0_n0, gm_b0_n8, gm_b0_n15, gm_b0_l0, gm_b0_l8, gm_b0_l15);
        gm_b1 = by_code(code, lg, gm_b1_n0, gm_b1_n8, gm_b1_n15, gm_b1_l0, gm_b1_l8, gm_b1_l15);
        gm_b2 = by_code(code, lg, gm_b2_n0, gm_b2_n8, gm_b2_n15, gm_b2_l0, gm_b2_l8, gm_b2_l15);
        gm_a1 = by_code(code, lg, gm_a1_n0, gm_a1_n8, gm_a1_n15, gm_a1_l0, gm_a1_l8, gm_a1_l15);
        gm_a2 = by_code(code, lg, gm_a2_n0, gm_a2_n8, gm_a2_n15, gm_a2_l0, gm_a2_l8, gm_a2_l15);
        in_cm2 = max(0, by_code(code, lg, in_cm2_n0, in_cm2_n8, in_cm2_n15, in_cm2_l0, in_cm2_l8,
                                in_cm2_l15));
        in_c0 = max(0, by_code(code, lg, in_c0_n0, in_c0_n8, in_c0_n15, in_c0_l0, in_c0_l8,
                               in_c0_l15));
        in_c2 = max(0, by_code(code, lg, in_c2_n0, in_c2_n8, in_c2_n15, in_c2_l0, in_c2_l8,
                               in_c2_l15));
        in_c4 = max(0, by_code(code, lg, in_c4_n0, in_c4_n8, in_c4_n15, in_c4_l0, in_c4_l8,
                               in_c4_l15));
        r_l = lg ? r_l_l : r_l_n;
        l_pk = lg ? l_pk_l : l_pk_n;
        r_d = lg ? r_d_l : r_d_n;
        c_out = lg ? c_out_l : c_out_n;
        af_b0 = lg ? af_b0_l : af_b0_n;
        af_b1 = lg ? af_b1_l : af_b1_n;
        af_b2 = lg ? af_b2_l : af_b2_n;
        af_a1 = lg ? af_a1_l : af_a1_n;
        af_a2 = lg ? af_a2_l : af_a2_n;
        r_o = lg ? r_o_l : r_o_n;
        en_cm2 = lg ? en_cm2_l : en_cm2_n;
        en_c0 = lg ? en_c0_l : en_c0_n;
        en_c2 = lg ? en_c2_l : en_c2_n;
        en_c4 = lg ? en_c4_l : en_c4_n;

        // input network
        V(rfin, series) <+ r_s * I(rfin, series);
        V(series, shunt) <+ l_s * ddt(I(series, shunt));
        V(shunt, coil_in) <+ r_p * I(shunt, coil_in);
        V(coil_in, gnd) <+ l_p * ddt(I(coil_in, gnd));
        I(shunt, gnd) <+ g_p * V(shunt, gnd) + c_p * ddt(V(shunt, gnd));
        I(shunt, lossy) <+ V(shunt, lossy) / r_x;
        I(lossy, gnd) <+ c_x * ddt(V(lossy, gnd));

        // input noise current: white, integrated once for the (f0/f)^2 term, and
        // differentiated once and twice for the f^2 and f^4 terms. The integrator leaks at
        // f0/1000 so that it has a DC solution; that moves the density by 3 ppm at 3.1 GHz.
        // Every noise branch names gnd: a one-terminal noise branch compiles and is silent.
        I(noise_inm2, gnd) <+ 1e-3 * V(noise_inm2, gnd) + ddt(V(noise_inm2, gnd)) / w0
                              + white_noise(1, "input_fm2");
        I(rfin, gnd) <+ sqrt(in_cm2) * V(noise_inm2, gnd);
        I(rfin, gnd) <+ white_noise(in_c0, "input");
        I(noise_in2, gnd) <+ V(noise_in2, gnd) + white_noise(1, "input_f2");
        I(rfin, gnd) <+ sqrt(in_c2) * ddt(V(noise_in2, gnd)) / w0;
        I(noise_in4, gnd) <+ V(noise_in4, gnd) + white_noise(1, "input_f4");
        I(noise_in4d, gnd) <+ V(noise_in4d, gnd) - ddt(V(noise_in4, gnd)) / w0;
        I(rfin, gnd) <+ sqrt(in_c4) * ddt(V(noise_in4d, gnd)) / w0;

        // Gm(s): core1 = v/(1 + a1*s + a2*s^2), core2 and core3 its first and second derivatives
        I(core1, gnd) <+ V(core1, gnd) + gm_a1 * V(core2, gnd) + gm_a2 * V(core3, gnd)
                         - V(rfin, gnd);
        I(core2, gnd) <+ V(core2, gnd) - ddt(V(core1, gnd)) / w0;
        I(core3, gnd) <+ V(core3, gnd) - ddt(V(core2, gnd)) / w0;

        // phase of the core's cubic term
        I(cube, gnd) <+ V(cube, gnd) + tau3 * ddt(V(cube, gnd))
                        - V(rfin, gnd) + tau3 * ddt(V(rfin, gnd));

        // core: i = Gm(s)*v + Gm3*v^3
        I(out, gnd) <+ gm_b0 * V(core1, gnd) + gm_b1 * V(core2, gnd) + gm_b2 * V(core3, gnd)
                       + sign3 * gm3 * pow(V(cube, gnd), 3);

        // load
        I(out, pk) <+ V(out, pk) / r_l;
        V(pk, gnd) <+ l_pk * ddt(I(pk, gnd));
        I(out, gnd) <+ V(out, gnd) / r_d + c_out * ddt(V(out, gnd));

        // A_F(s) on out, as Gm(s) on rfin
        I(follow1, gnd) <+ V(follow1, gnd) + af_a1 * V(follow2, gnd) + af_a2 * V(follow3, gnd)
                           - V(out, gnd);
        I(follow2, gnd) <+ V(follow2, gnd) - ddt(V(follow1, gnd)) / w0;
        I(follow3, gnd) <+ V(follow3, gnd) - ddt(V(follow2, gnd)) / w0;

        // phase of the follower's cubic term
        I(follow_cube, gnd) <+ V(follow_cube, gnd) + tau_f3 * ddt(V(follow_cube, gnd))
                               - V(out, gnd) + tau_f3 * ddt(V(out, gnd));

        // follower noise voltage, shaped as the input's
        I(noise_fm2, gnd) <+ 1e-3 * V(noise_fm2, gnd) + ddt(V(noise_fm2, gnd)) / w0
                             + white_noise(1, "follower_fm2");
        I(noise_f2, gnd) <+ V(noise_f2, gnd) + white_noise(1, "follower_f2");
        I(noise_f4, gnd) <+ V(noise_f4, gnd) + white_noise(1, "follower_f4");
        I(noise_f4d, gnd) <+ V(noise_f4d, gnd) - ddt(V(noise_f4, gnd)) / w0;

        // follower: v = A_F(s)*v_out + A_F3*v_out^3 + noise, behind R_o
        V(thevenin, gnd) <+ af_b0 * V(follow1, gnd) + af_b1 * V(follow2, gnd)
                            + af_b2 * V(follow3, gnd)
                            + sign_f3 * a_f3 * pow(V(follow_cube, gnd), 3)
                            + sqrt(en_cm2) * V(noise_fm2, gnd) + white_noise(en_c0, "follower")
                            + sqrt(en_c2) * ddt(V(noise_f2, gnd)) / w0
                            + sqrt(en_c4) * ddt(V(noise_f4d, gnd)) / w0;
        I(thevenin, rfout) <+ V(thevenin, rfout) / r_o;
    end
endmodule
