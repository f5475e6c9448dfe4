// UWB LNA two-port model

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical core1, core3, out, pk, follow1, follow3, thevenin, shunt;

    // frequency at which every phase is fitted
    parameter real f0 = 5e9 from (0:inf);

    // input admittance at f0
    parameter real g_in = 0.02 from (0:inf);
    parameter real b_in = 0;

    // core transconductance, current drawn from out
    parameter real gm1 = 0.1 from [0:inf);
    parameter real gm1_deg = 0 from [-180:180];
    parameter real gm3 = 0;
    parameter real gm3_deg = 0 from [-180:180];

    // load: R_L + s*L_pk, in parallel with R_D and C_out
    parameter real r_l = 25 from (0:inf);
    parameter real l_pk = 4.4e-9 from (0:inf);
    parameter real r_d = 260 from (0:inf);
    parameter real c_out = 0.2e-12 from [0:inf);

    // follower: open-circuit gain, its own cubic term, output resistance
    parameter real a_f = 0.8 from [0:inf);
    parameter real a_f_deg = 0 from [-180:180];
    parameter real a_f3 = 0;
    parameter real a_f3_deg = 0 from [-180:180];
    parameter real r_o = 20 from (0:inf);

    real w0, sign1, sign3, sign_f1, sign_f3, tau1, tau3, tau_f1, tau_f3;

    // An all-pass section (1 - s*tau)/(1 + s*tau) gives a lag of 0 to 180 degrees at f0 with
    // unit gain, and a sign flip covers the rest of the circle; no delay element is used because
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
        sign1 = (gm1_deg > 0) ? -1 : 1;
        sign3 = (gm3_deg > 0) ? -1 : 1;
        sign_f1 = (a_f_deg > 0) ? -1 : 1;
        sign_f3 = (a_f3_deg > 0) ? -1 : 1;
        tau1 = lag_tau(gm1_deg, w0);
        tau3 = lag_tau(gm3_deg, w0);
        tau_f1 = lag_tau(a_f_deg, w0);
        tau_f3 = lag_tau(a_f3_deg, w0);

        // input admittance: conductance, and a capacitor or an inductor for the susceptance
        // The inductor's current is the voltage of node shunt (1 V for 1 A).
        I(rfin, gnd) <+ g_in * V(rfin, gnd);
        if (b_in >= 0) begin
            I(rfin, gnd) <+ b_in / w0 * ddt(V(rfin, gnd));
            I(shunt, gnd) <+ V(shunt, gnd);
        end else begin
            I(shunt, gnd) <+ -1 / (b_in * w0) * ddt(V(shunt, gnd)) - V(rfin, gnd);
            I(rfin, gnd) <+ V(shunt, gnd);
        end

        // phase of the core terms
        I(core1, gnd) <+ V(core1, gnd) + tau1 * ddt(V(core1, gnd))
                         - V(rfin, gnd) + tau1 * ddt(V(rfin, gnd));
        I(core3, gnd) <+ V(core3, gnd) + tau3 * ddt(V(core3, gnd))
                         - V(rfin, gnd) + tau3 * ddt(V(rfin, gnd));

        // core: i = Gm1*v + Gm3*v^3
        I(out, gnd) <+ sign1 * gm1 * V(core1, gnd) + sign3 * gm3 * pow(V(core3, gnd), 3);

        // load
        I(out, pk) <+ V(out, pk) / r_l;
        V(pk, gnd) <+ l_pk * ddt(I(pk, gnd));
        I(out, gnd) <+ V(out, gnd) / r_d + c_out * ddt(V(out, gnd));

        // phase of the follower terms
        I(follow1, gnd) <+ V(follow1, gnd) + tau_f1 * ddt(V(follow1, gnd))
                           - V(out, gnd) + tau_f1 * ddt(V(out, gnd));
        I(follow3, gnd) <+ V(follow3, gnd) + tau_f3 * ddt(V(follow3, gnd))
                           - V(out, gnd) + tau_f3 * ddt(V(out, gnd));

        // follower: v = A_F*v_out + A_F3*v_out^3 behind R_o
        V(thevenin, gnd) <+ sign_f1 * a_f * V(follow1, gnd) + sign_f3 * a_f3 * pow(V(follow3, gnd), 3);
        I(thevenin, rfout) <+ V(thevenin, rfout) / r_o;
    end
endmodule
