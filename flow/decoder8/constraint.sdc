# decoder8 timing constraints
current_design decoder8

# Code to segment lines within one serial clock period, on a virtual clock
set clk_period 50.0
create_clock -name code -period $clk_period
set_input_delay 0.0 -clock code [all_inputs]
set_output_delay 0.0 -clock code [all_outputs]

# Code edges of 1 ns at the macro's pins
set_input_transition 1.0 [all_inputs]

# Each segment line drives one switch driver inverter (about 1.3 fF of gate)
# and its wire, rounded up to 10 fF
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
