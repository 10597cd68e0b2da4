// EAM driver channel model
`include "constants.vams"
`include "disciplines.vams"

module eam_driver(inp, inn, outp, test, vgain, ten, d0, d1, vcc_fe, gnd);
    inout inp, inn, outp, test, vgain, ten, d0, d1, vcc_fe, gnd;
    electrical inp, inn, outp, test, vgain, ten, d0, d1, vcc_fe, gnd;
    electrical thermal, real_pole, pair1_p, pair1_q, pair2_p, pair2_q, square_lag_fast, square_lag_slow, cube_lag_fast,
        cube_lag_slow, collector, shift;

    // input termination
    parameter real r_term = 50 from (0:inf);
    parameter real c_in = 50e-15 from [0:inf);
    parameter real i_base = 0 from [0:inf);

    // isothermal gain from the pins to the output, at full VGAIN, and its law against VGAIN
    parameter real gain = 1;
    parameter real vgain_full = 2.5 from (0:inf);
    parameter real law1 = 0;
    parameter real law2 = 0;
    parameter real law3 = 0;

    // self-heating step: DC gain over isothermal gain, and its time constant
    parameter real thermal_ratio = 1 from (0:inf);
    parameter real thermal_tau = 5e-9 from (0:inf);

    // poles and zero
    parameter real tau_real = 1e-12 from (0:inf);
    parameter real tau_zero = 0 from [0:inf);
    parameter real f1 = 30e9 from (0:inf);
    parameter real q1 = 0.7 from (0:inf);
    parameter real f2 = 60e9 from (0:inf);
    parameter real q2 = 0.7 from (0:inf);

    // compression: limit, knee sharpness, even-order share
    parameter real saturation = 1 from (0:inf);
    parameter real sharpness = 2 from [1:inf);
    parameter real even = 0;

    // compression on edges only: the output's square and cube, each less its lagged self
    parameter real edge_tau_fast = 10e-12 from (0:inf);
    parameter real edge_tau_slow = 20e-12 from (0:inf);
    parameter real square_fast = 0;
    parameter real square_slow = 0;
    parameter real cube_fast = 0;
    parameter real cube_slow = 0;

    // output network and level
    parameter real r_backterm = 30 from (0:inf);
    parameter real c_collector = 100e-15 from [0:inf);
    parameter real r_damping = 12 from (0:inf);
    parameter real c_pad = 40e-15 from [0:inf);
    parameter real v_rest = 3;
    parameter real shift_linear = 0;
    parameter real shift_square = 0;
    parameter real shift_tau = 1e-9 from (0:inf);

    // test path
    parameter real v_logic = 1.2 from (0:inf);
    parameter real dac_p0 = 0, dac_p1 = 0, dac_p2 = 0, dac_p3 = 0;
    parameter real dac_n0 = 0, dac_n1 = 0, dac_n2 = 0, dac_n3 = 0;
    parameter real tap_offset = 0;
    parameter real tap_gain = 0.25;
    parameter real r_follower = 500 from (0:inf);

    real control, law, x, x_thermal, x_zero, u, limited, square, cube, y, current, enable, bit0, bit1, i_p, i_n;

    analog begin
        // termination and pins
        I(inp, vcc_fe) <+ V(inp, vcc_fe) / r_term;
        I(inn, vcc_fe) <+ V(inn, vcc_fe) / r_term;
        I(inp, gnd) <+ i_base + c_in * ddt(V(inp, gnd));
        I(inn, gnd) <+ i_base + c_in * ddt(V(inn, gnd));

        // gain against VGAIN
        control = V(vgain, gnd) / vgain_full - 1;
        law = 1 + control * (law1 + control * (law2 + control * law3));
        x = gain * law * V(inp, inn);

        // self-heating pole-zero pair
        I(thermal, gnd) <+ V(thermal, gnd) - x + thermal_tau * ddt(V(thermal, gnd));
        x_thermal = x + (thermal_ratio - 1) * V(thermal, gnd);

        // real pole
        I(real_pole, gnd) <+ V(real_pole, gnd) - x_thermal + tau_real * ddt(V(real_pole, gnd));

        // first complex pair, with the zero taken from its derivative
        I(pair1_p, gnd) <+ ddt(V(pair1_p, gnd)) / (2 * `M_PI * f1) - V(pair1_q, gnd);
        I(pair1_q, gnd) <+ ddt(V(pair1_q, gnd)) / (2 * `M_PI * f1) - (V(real_pole, gnd) - V(pair1_p, gnd) - V(pair1_q, gnd) / q1);
        x_zero = V(pair1_p, gnd) + tau_zero * 2 * `M_PI * f1 * V(pair1_q, gnd);

        // second complex pair
        I(pair2_p, gnd) <+ ddt(V(pair2_p, gnd)) / (2 * `M_PI * f2) - V(pair2_q, gnd);
        I(pair2_q, gnd) <+ ddt(V(pair2_q, gnd)) / (2 * `M_PI * f2) - (x_zero - V(pair2_p, gnd) - V(pair2_q, gnd) / q2);
        u = V(pair2_p, gnd);

        // compression
        limited = u / pow(1 + pow(u * u / (saturation * saturation), sharpness / 2), 1 / sharpness);
        y = limited + even * limited * limited / saturation;

        // compression on edges
        square = limited * limited / saturation;
        cube = limited * limited * limited / (saturation * saturation);
        I(square_lag_fast, gnd) <+ V(square_lag_fast, gnd) - square + edge_tau_fast * ddt(V(square_lag_fast, gnd));
        I(square_lag_slow, gnd) <+ V(square_lag_slow, gnd) - square + edge_tau_slow * ddt(V(square_lag_slow, gnd));
        I(cube_lag_fast, gnd) <+ V(cube_lag_fast, gnd) - cube + edge_tau_fast * ddt(V(cube_lag_fast, gnd));
        I(cube_lag_slow, gnd) <+ V(cube_lag_slow, gnd) - cube + edge_tau_slow * ddt(V(cube_lag_slow, gnd));
        y = y + square_fast * (square - V(square_lag_fast, gnd)) + square_slow * (square - V(square_lag_slow, gnd))
            + cube_fast * (cube - V(cube_lag_fast, gnd)) + cube_slow * (cube - V(cube_lag_slow, gnd));

        // back-termination, damping and pad
        current = V(outp, collector) / r_damping;
        I(shift, gnd) <+ V(shift, gnd) - current + shift_tau * ddt(V(shift, gnd));
        I(collector, gnd) <+ (V(collector, gnd) - v_rest - y - shift_linear * V(shift, gnd)
            - shift_square * V(shift, gnd) * V(shift, gnd)) / r_backterm + c_collector * ddt(V(collector, gnd));
        I(outp, collector) <+ current;
        I(outp, gnd) <+ c_pad * ddt(V(outp, gnd));

        // test DAC
        enable = 0.5 * (1 + tanh((V(ten, gnd) - v_logic / 2) / (0.02 * v_logic)));
        bit0 = 0.5 * (1 + tanh((V(d0, gnd) - v_logic / 2) / (0.02 * v_logic)));
        bit1 = 0.5 * (1 + tanh((V(d1, gnd) - v_logic / 2) / (0.02 * v_logic)));
        i_p = (1 - bit0) * (1 - bit1) * dac_p0 + bit0 * (1 - bit1) * dac_p1 + (1 - bit0) * bit1 * dac_p2 + bit0 * bit1 * dac_p3;
        i_n = (1 - bit0) * (1 - bit1) * dac_n0 + bit0 * (1 - bit1) * dac_n1 + (1 - bit0) * bit1 * dac_n2 + bit0 * bit1 * dac_n3;
        I(inp, gnd) <+ enable * i_p;
        I(inn, gnd) <+ enable * i_n;

        // tap and follower
        I(test, gnd) <+ enable * (V(test, gnd) - tap_offset - tap_gain * V(outp, gnd)) / r_follower;
    end
endmodule
