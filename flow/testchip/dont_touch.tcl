# Keep the analog nets

# Mark the analog nets before any repair step. The flow's buffer_ports
# otherwise puts a digital buffer in series with the reference and the output.
set_dont_touch [get_nets {ibias iout}]
