// Self-checking testbench of the test-state decoder, run on the RTL and on the gate netlist.
`timescale 1ns/1ps

module mode_decoder_tb;

  localparam time SETTLE = 5ns;

  // PINS
  // tri0 stands in for the on-chip pull-downs, so a released pin reads 0 as it does on silicon.
  tri0 tm0, tm1;
  logic [1:0] code;  // tm1 tm0
  logic driven;

  assign tm0 = driven ? code[0] : 1'bz;
  assign tm1 = driven ? code[1] : 1'bz;

  wire loop_on, loop_off, thru_on, thru_off, ref_on, ref_off, mon_on;

  mode_decoder dut (
    .tm0      (tm0),
    .tm1      (tm1),
    .loop_on  (loop_on),
    .loop_off (loop_off),
    .thru_on  (thru_on),
    .thru_off (thru_off),
    .ref_on   (ref_on),
    .ref_off  (ref_off),
    .mon_on   (mon_on)
  );

  wire [6:0] outputs = {loop_on, loop_off, thru_on, thru_off, ref_on, ref_off, mon_on};

  function automatic string output_name(input int bit_index);
    case (bit_index)
      6: return "loop_on";
      5: return "loop_off";
      4: return "thru_on";
      3: return "thru_off";
      2: return "ref_on";
      1: return "ref_off";
      default: return "mon_on";
    endcase
  endfunction

  // REFERENCE MODEL
  // Bits in the order of outputs: loop_on loop_off thru_on thru_off ref_on ref_off mon_on
  function automatic logic [6:0] expected(input logic [1:0] state);
    case (state)
      2'b00: return 7'b0101010;  // off
      2'b01: return 7'b1010010;  // loopback, through setting
      2'b10: return 7'b1001100;  // loopback, reference setting
      2'b11: return 7'b0101011;  // bias monitor
      default: return 7'bxxxxxxx;
    endcase
  endfunction

  // CHECKS
  int checks = 0;
  int failures = 0;
  int reset_checks = 0;
  int unknown_outputs = 0;

  task automatic compare(input string phase, input logic [1:0] state);
    logic [6:0] want;
    want = expected(state);
    for (int i = 6; i >= 0; i--) begin
      checks++;
      if (outputs[i] !== want[i]) begin
        failures++;
        $display("FAIL %s: tm1 tm0 = %b, %s = %b, expected %b",
                 phase, state, output_name(i), outputs[i], want[i]);
      end
    end
  endtask

  logic [1:0] previous = 2'b00;  // released pins read 00
  logic [15:0] steps_seen = '0;  // indexed by {previous, state}

  task automatic apply(input string phase, input logic [1:0] state);
    code = state;
    driven = 1'b1;
    steps_seen[{previous, state}] = 1'b1;
    previous = state;
    #SETTLE;
    compare(phase, state);
  endtask

  // SEQUENCES
  // Every ordered pair of codes, repeats included, appears once as a step of this walk.
  // An array variable, because Icarus takes no array parameters and reads a string one as bits.
  logic [1:0] walk [17] = '{0, 0, 1, 1, 2, 2, 3, 3, 0, 2, 0, 3, 1, 3, 2, 1, 0};

  initial begin
    code = 2'b00;
    driven = 1'b0;

    // Reset with the pins released
    #SETTLE;
    for (int i = 6; i >= 0; i--) begin
      reset_checks++;
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        $display("UNKNOWN reset: %s = %b", output_name(i), outputs[i]);
      end
    end
    compare("reset", 2'b00);

    for (int state = 0; state < 4; state++) apply("ascending", state[1:0]);
    for (int state = 3; state >= 0; state--) apply("descending", state[1:0]);
    foreach (walk[step]) apply("walk", walk[step]);

    // Released again from the monitor state
    apply("walk", 2'b11);
    driven = 1'b0;
    #SETTLE;
    compare("release", 2'b00);

    // A step left out means the sequences are wrong, so the end marker is withheld.
    if (steps_seen != '1) begin
      for (int step = 0; step < 16; step++)
        if (!steps_seen[step])
          $display("ERROR sequences: step %b to %b never applied", step[3:2], step[1:0]);
      $finish(0);
    end

    $display("reset_checks = %0d", reset_checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("END mode_decoder_tb");
    $finish(0);
  end

endmodule
