# dac8_logic timing constraints
current_design dac8_logic

set clk_period 50.0
set io_delay 10.0

# Serial clock
create_clock -name sclk -period $clk_period -waveform {0 25} [get_ports sclk]

# CSN rises 25 ns after the last SCLK rising edge of a frame and falls 25 ns
# before the first one. A 100 ns clock with those edges times both crossings
# between the SCLK and CSN domains with a 25 ns budget.
create_clock -name csn -period [expr 2 * $clk_period] -waveform {25 75} [get_ports csn]

# Data and reset inputs, reset for recovery and removal
set_input_delay $io_delay -clock sclk [get_ports {sdi rstn}]

# Segment and binary enables to the current switches
set_output_delay $io_delay -clock csn [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
