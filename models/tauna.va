`include "constants.vams"
`include "disciplines.vams"

module tauna(rfin, rfout, gnd);
inout rfin, rfout, gnd;
electrical rfin, rfout, gnd;
electrical tee, gate_l, gate_c;        // input network
electrical gate;                       // voltage across c_gate plus the gate's noise
electrical limited;                    // output of the compressive law
electrical first_l, first_c, first_out; // first band-pass section
electrical second_l, second_c;         // second band-pass section
electrical drain, out_c;               // output network

// GAIN AND COMPRESSION
parameter real gain_db = 10.0;                        // S21 at f_ref with 50 ohm terminations
parameter real f_ref = 4e9 from (0:inf);
parameter real v_sat = 0.5 from (0:inf);              // limit of the amplitude at a 50 ohm load at f_ref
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

// OUTPUT NETWORK
parameter real r_drain = 300 from (0:inf);
parameter real l_drain = 2.9e-9 from (0:inf);
parameter real c_drain = 0.3e-12 from (0:inf);
parameter real c_out = 0.58e-12 from (0:inf);
parameter real l_out = 0.5e-9 from (0:inf);

// NOISE AND PORTS
parameter real noise_current = 5e-12 from [0:inf);    // A/sqrt(Hz), into the port
parameter real noise_tee = 0 from [0:inf);            // A/sqrt(Hz), into the tee node
parameter real noise_gate = 0 from [0:inf);           // V/sqrt(Hz), added to the voltage across c_gate
parameter real noise_gate_current = 0 from [0:inf);   // A/sqrt(Hz), into the node between l_gate and c_gate
parameter real z_ref = 50 from (0:inf);

real w_ref, x_gate, g_gate, b_tee, r_tee, x_in, gate_ref, shape_first, shape_second;
real b_drain, r_tank, x_tank, x_loop, transfer, scale, linear, u;

branch (tee, gnd) shunt;               // the shunt inductor, beside the tee node's noise current
branch (drain, gnd) drain_l;           // the drain's inductor, beside its R, C and the signal current
branch (gate_l, gnd) gate_noise;       // the gate current noise, apart from the gate branch

analog begin
    // Sizes at f_ref, for a wave of unit amplitude from a z_ref source: the voltage across c_gate
    // (gate_ref), both sections, and the load's voltage for a unit drain current (transfer)
    w_ref = `M_TWO_PI * f_ref;
    x_gate = w_ref * l_gate - 1 / (w_ref * c_gate);
    g_gate = r_gate / (r_gate * r_gate + x_gate * x_gate);
    b_tee = -x_gate / (r_gate * r_gate + x_gate * x_gate) - 1 / (w_ref * l_shunt);
    r_tee = g_gate / (g_gate * g_gate + b_tee * b_tee);
    x_in = -b_tee / (g_gate * g_gate + b_tee * b_tee) - 1 / (w_ref * c_series);
    // 2 |Z_tee| / (|Z_in + z_ref| |Z_gate| w c_gate)
    gate_ref = 2 / sqrt(g_gate * g_gate + b_tee * b_tee)
               / (sqrt(pow(r_tee + z_ref, 2) + x_in * x_in) * sqrt(r_gate * r_gate + x_gate * x_gate)
                  * w_ref * c_gate);
    shape_first = 1 / sqrt(1 + pow(q_first * (f_ref / f_first - f_first / f_ref), 2));
    shape_second = 1 / sqrt(1 + pow(q_second * (f_ref / f_second - f_second / f_ref), 2));
    b_drain = w_ref * c_drain - 1 / (w_ref * l_drain);
    r_tank = r_drain / (1 + pow(r_drain * b_drain, 2));
    x_tank = -b_drain * r_drain * r_tank;
    x_loop = x_tank + w_ref * l_out - 1 / (w_ref * c_out);
    transfer = z_ref * sqrt(r_tank * r_tank + x_tank * x_tank) / sqrt(pow(r_tank + z_ref, 2) + x_loop * x_loop);
    scale = pow(10, gain_db / 20) / gate_ref;

    // INPUT MATCH
    // Series capacitor, shunt inductor, then the gate branch as a series L, C and R to ground
    I(rfin, tee) <+ c_series * ddt(V(rfin, tee));
    V(shunt) <+ l_shunt * ddt(I(shunt));
    V(tee, gate_l) <+ l_gate * ddt(I(tee, gate_l));
    I(gate_l, gate_c) <+ c_gate * ddt(V(gate_l, gate_c));
    I(gate_c, gnd) <+ V(gate_c, gnd) / r_gate;

    // NOISE
    // Uncorrelated: a current into the port, a current into the tee node, a current into the
    // node between l_gate and c_gate, and a voltage added to the gate's, which the law and
    // everything after it carry as they carry the signal
    I(rfin, gnd) <+ white_noise(noise_current * noise_current, "port_current");
    I(tee, gnd) <+ white_noise(noise_tee * noise_tee, "tee_current");
    I(gate_noise) <+ white_noise(noise_gate_current * noise_gate_current, "gate_current");
    V(gate, gnd) <+ V(gate_l, gate_c) + white_noise(noise_gate * noise_gate, "gate_voltage");

    // COMPRESSION
    // linear is the small-signal amplitude at a 50 ohm load at f_ref, and the law is
    // v_sat tanh(u + knee u^3) of u = linear / v_sat, applied at the gate before the band shape
    // and the output network, so that the gate's response sets where the model compresses
    linear = scale * V(gate, gnd);
    u = linear / v_sat;
    V(limited, gnd) <+ v_sat * tanh(u + knee * u * u * u);

    // BAND-PASS SECTIONS
    // Series resonators of 1 ohm, each read across its resistor, so each peaks at unity
    V(limited, first_l) <+ q_first / (`M_TWO_PI * f_first) * ddt(I(limited, first_l));
    I(first_l, first_c) <+ 1 / (q_first * `M_TWO_PI * f_first) * ddt(V(first_l, first_c));
    I(first_c, gnd) <+ V(first_c, gnd);

    V(first_out, gnd) <+ V(first_c, gnd);
    V(first_out, second_l) <+ q_second / (`M_TWO_PI * f_second) * ddt(I(first_out, second_l));
    I(second_l, second_c) <+ 1 / (q_second * `M_TWO_PI * f_second) * ddt(V(second_l, second_c));
    I(second_c, gnd) <+ V(second_c, gnd);

    // OUTPUT
    // A drain current into a parallel R, L and C, then a series C and L to the pin. The current is
    // scaled so that the load's voltage at f_ref is the law's output
    I(drain, gnd) <+ -V(second_c, gnd) / (shape_first * shape_second * transfer);
    I(drain, gnd) <+ V(drain, gnd) / r_drain + c_drain * ddt(V(drain, gnd));
    V(drain_l) <+ l_drain * ddt(I(drain_l));
    I(drain, out_c) <+ c_out * ddt(V(drain, out_c));
    V(out_c, rfout) <+ l_out * ddt(I(out_c, rfout));
end

endmodule
