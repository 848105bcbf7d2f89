# decoder8 power grid

# Connect the cells' supply pins
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Draw Metal1 rails on the rows and a Metal4 strap of each supply across
# them. The straps run to the die edge and are the block's supply pins,
# where the macro joins them.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -spacing {1.2} -pitch {100} \
  -offset {2.0} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
