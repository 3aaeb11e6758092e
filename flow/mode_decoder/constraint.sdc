current_design mode_decoder

# VIRTUAL CLOCK
# The decoder has no clock pin. One 100 MHz tester vector is allowed from a change
# of tm0 or tm1 to settled switch gates.
create_clock -name tester -period 10.0

# INPUTS
set test_pins [get_ports {tm0 tm1}]
set_input_delay -clock tester -max 2.0 $test_pins ;# tester edge placement, board trace and 1 kohm into the pad
set_input_delay -clock tester -min 0.0 $test_pins ;# a pin may change right at the vector edge
set_input_transition 1.0 $test_pins ;# 1 ns tester edge, the pad adds under 0.1 ns

# OUTPUTS
set gate_lines [get_ports {loop_on loop_off thru_off ref_off mon_on}]
set decap_lines [get_ports {thru_on ref_on}]
set_load 0.2 $gate_lines ;# switch gates and routing, pF
set_load 2.2 $decap_lines ;# 2 pF cmim decap and the tap switch gates, pF
set_output_delay -clock tester -max 1.0 [all_outputs] ;# line to tauna_core and the switch turn-on
set_output_delay -clock tester -min 0.0 [all_outputs] ;# the switches hold no state

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
