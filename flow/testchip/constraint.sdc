# testchip constraints

current_design testchip

# code inputs against a virtual 50 ns clock
create_clock -name code_clock -period 50.0
set_input_delay 10.0 -clock code_clock [get_ports {d0 d1 d2 d3 d4 d5}]
