`include "constants.vams"
`include "disciplines.vams"

module tauna(rfin, rfout, gnd);
inout rfin, rfout, gnd;
electrical rfin, rfout, gnd;
electrical tee, gate_l, gate_c;        // input network
electrical drive;                      // port voltage plus input-referred noise
electrical first_l, first_c, first_out; // first band-pass section
electrical second_l, second_c;         // second band-pass section

// GAIN AND COMPRESSION
parameter real gain_db = 10.0;                        // S21 at f_ref with 50 ohm terminations
parameter real f_ref = 4e9 from (0:inf);
parameter real v_sat = 0.5 from (0:inf);              // limit of the amplitude at a 50 ohm load
parameter real knee = 0 from [0:1.0/3);               // 0 is tanh; 1/3 would cancel the cubic term

// INPUT NETWORK
parameter real c_series = 1.35e-12 from (0:inf);
parameter real l_shunt = 3.8e-9 from (0:inf);
parameter real l_gate = 3.5e-9 from (0:inf);
parameter real c_gate = 0.35e-12 from (0:inf);
parameter real r_gate = 50 from (0:inf);

// FREQUENCY SHAPE
parameter real f_first = 3.5e9 from (0:inf);
parameter real q_first = 1.0 from (0:inf);
parameter real f_second = 4.5e9 from (0:inf);
parameter real q_second = 1.0 from (0:inf);

// NOISE AND PORTS
parameter real noise_voltage = 0.3e-9 from [0:inf);   // V/sqrt(Hz), in series with the port voltage
parameter real noise_current = 5e-12 from [0:inf);    // A/sqrt(Hz), into the port, not correlated
parameter real z_ref = 50 from (0:inf);
parameter real r_out = 50 from (0:inf);

real w_ref, x_gate, g_gate, b_tee, r_tee, x_in, match, shape_first, shape_second, scale, linear, u;

analog begin
    // Gain at f_ref less the input match and both sections there, so that gain_db is the model's own S21
    w_ref = `M_TWO_PI * f_ref;
    x_gate = w_ref * l_gate - 1 / (w_ref * c_gate);
    g_gate = r_gate / (r_gate * r_gate + x_gate * x_gate);
    b_tee = -x_gate / (r_gate * r_gate + x_gate * x_gate) - 1 / (w_ref * l_shunt);
    r_tee = g_gate / (g_gate * g_gate + b_tee * b_tee);
    x_in = -b_tee / (g_gate * g_gate + b_tee * b_tee) - 1 / (w_ref * c_series);
    match = 2 * sqrt(r_tee * r_tee + x_in * x_in) / sqrt(pow(r_tee + z_ref, 2) + x_in * x_in);
    shape_first = 1 / sqrt(1 + pow(q_first * (f_ref / f_first - f_first / f_ref), 2));
    shape_second = 1 / sqrt(1 + pow(q_second * (f_ref / f_second - f_second / f_ref), 2));
    scale = pow(10, gain_db / 20) / (match * shape_first * shape_second);

    // INPUT MATCH
    // Series capacitor, shunt inductor, then the gate branch as a series L, C and R to ground
    I(rfin, tee) <+ c_series * ddt(V(rfin, tee));
    V(tee, gnd) <+ l_shunt * ddt(I(tee, gnd));
    V(tee, gate_l) <+ l_gate * ddt(I(tee, gate_l));
    I(gate_l, gate_c) <+ c_gate * ddt(V(gate_l, gate_c));
    I(gate_c, gnd) <+ V(gate_c, gnd) / r_gate;

    // INPUT-REFERRED NOISE
    // From a 50 ohm source the current adds in^2 Z0 / 4kT0 to F - 1 at every frequency, and the
    // voltage adds vn^2 / (kT0 Z0 |1 + S11|^2), which follows the input match across the band.
    I(rfin, gnd) <+ white_noise(noise_current * noise_current, "input_current");
    V(drive, gnd) <+ V(rfin, gnd) + white_noise(noise_voltage * noise_voltage, "input_voltage");

    // BAND-PASS SECTIONS
    // Series resonators of 1 ohm, each read across its resistor, so each peaks at unity
    V(drive, first_l) <+ q_first / (`M_TWO_PI * f_first) * ddt(I(drive, first_l));
    I(first_l, first_c) <+ 1 / (q_first * `M_TWO_PI * f_first) * ddt(V(first_l, first_c));
    I(first_c, gnd) <+ V(first_c, gnd);

    V(first_out, gnd) <+ V(first_c, gnd);
    V(first_out, second_l) <+ q_second / (`M_TWO_PI * f_second) * ddt(I(first_out, second_l));
    I(second_l, second_c) <+ 1 / (q_second * `M_TWO_PI * f_second) * ddt(V(second_l, second_c));
    I(second_c, gnd) <+ V(second_c, gnd);

    // OUTPUT
    // linear is the small-signal amplitude at a 50 ohm load, and the law is v_sat tanh(u + knee u^3)
    // of u = linear / v_sat. The source behind r_out is twice the limited value.
    linear = scale * V(second_c, gnd);
    u = linear / v_sat;
    I(rfout, gnd) <+ (V(rfout, gnd) - 2 * v_sat * tanh(u + knee * u * u * u)) / r_out;
end

endmodule
