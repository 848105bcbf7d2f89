# testchip figures from the final database

read_db $::env(RESULTS_DIR)/6_final.odb
set block [ord::get_db_block]

# Find the macro
set macros {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "dac6" } {
    lappend macros $inst
  }
}
if { [llength $macros] != 1 } {
  puts "testchip: error: expected one dac6 instance, found [llength $macros]"
  exit 1
}
set macro [lindex $macros 0]
set macro_name [$macro getName]
puts "testchip: macro $macro_name at [$macro getLocation]"

# Write the abstract's pin shapes as placed, for the check of the merged GDS
if { [$macro getOrient] != "R0" } {
  puts "testchip: error: the macro is placed [$macro getOrient], the pin check takes R0 only"
  exit 1
}
lassign [$macro getOrigin] origin_x origin_y
set units [expr { double([$block getDbUnitsPerMicron]) }]
set out [open $::env(PINS_FILE) w]
foreach iterm [$macro getITerms] {
  set mterm [$iterm getMTerm]
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      puts $out [format "%s %s %.4f %.4f %.4f %.4f" [$mterm getName] [[$box getTechLayer] getName] \
        [expr { ($origin_x + [$box xMin]) / $units }] [expr { ($origin_y + [$box yMin]) / $units }] \
        [expr { ($origin_x + [$box xMax]) / $units }] [expr { ($origin_y + [$box yMax]) / $units }]]
    }
  }
  set bbox [$iterm getBBox]
  puts "testchip: pin [$mterm getName] bounding box [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]"
}
close $out

# Require the macro's supply pins on the supply nets
foreach pin {VDD VSS} {
  set iterm [$macro findITerm $pin]
  if { $iterm == "NULL" || [$iterm getNet] == "NULL" || [[$iterm getNet] getName] != $pin } {
    puts "testchip: error: macro pin $pin is not on net $pin"
    exit 1
  }
}

# Check each supply net, which lists every instance pin left off the grid
foreach net {VDD VSS} {
  if { [catch { check_power_grid -net $net } message] } {
    puts "testchip: check_power_grid $net failed: $message"
  } else {
    puts "testchip: check_power_grid $net passed"
  }
}

# Count the standard cells on the nets of the analog pins and ports
set cells {}
foreach pin {IBIAS IOUT} port {ibias iout} {
  set nets {}
  set iterm [$macro findITerm $pin]
  if { $iterm == "NULL" || [$iterm getNet] == "NULL" } {
    puts "testchip: error: macro pin $pin is not connected"
    exit 1
  }
  lappend nets [$iterm getNet]
  set bterm [$block findBTerm $port]
  if { $bterm == "NULL" || [$bterm getNet] == "NULL" } {
    puts "testchip: error: no port $port"
    exit 1
  }
  lappend nets [$bterm getNet]
  foreach net $nets {
    foreach other [$net getITerms] {
      set inst [$other getInst]
      if { $inst != $macro } {
        lappend cells [$inst getName]
      }
    }
  }
  puts "testchip: $pin net [[$iterm getNet] getName], port $port net [[$bterm getNet] getName]"
}
set cells [lsort -unique $cells]
puts "testchip: cells on the analog nets: $cells"
puts "testchip: analog_net_cells [llength $cells]"
