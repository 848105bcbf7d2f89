# testchip power grid

# Connect the supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

proc define_core_grid {} {
  define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
  add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
    -core_offsets {4.5} -connect_to_pads
  add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
    -extend_to_core_ring
  add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring
  add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring
  add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
  add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
}

proc define_macro_grid {} {
  define_pdn_grid -macro -name {macro} -cells {dac6} -voltage_domains {CORE} -halo {2.0}
  add_pdn_stripe -grid {macro} -layer {TopMetal1} -width {2.200} -pitch {15.12} -offset {4.0}
  add_pdn_connect -grid {macro} -layers {Metal5 TopMetal1}
  add_pdn_connect -grid {macro} -layers {TopMetal1 TopMetal2}
}

# Try the core grid with the macro's own grid on its supply straps
# A macro whose abstract blocks the top metals stops pdngen. The core grid
# alone is then built, so that the flow goes on and the test chip reports
# the macro's supplies as unconnected instead of stopping here.
define_core_grid
define_macro_grid
if { [catch { pdngen -check_only } message] } {
  puts "testchip: the macro grid failed, building the core grid alone: $message"
  pdngen -reset
  define_core_grid
}
