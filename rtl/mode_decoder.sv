// Test-state decoder for the loopback and bias monitor switches.
module mode_decoder (
  input  logic tm0,
  input  logic tm1,
  output logic loop_on,
  output logic loop_off,
  output logic thru_on,
  output logic thru_off,
  output logic ref_on,
  output logic ref_off,
  output logic mon_on
);

  assign thru_on  = tm0 & ~tm1;
  assign ref_on   = tm1 & ~tm0;
  assign loop_on  = tm0 ^ tm1;
  assign mon_on   = tm0 & tm1;

  assign thru_off = ~thru_on;
  assign ref_off  = ~ref_on;
  assign loop_off = ~loop_on;

endmodule
