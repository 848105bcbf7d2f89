# Serial port timing report

proc path_line { label ends } {
  set end [lindex $ends 0]
  if { $end eq "" } {
    error "no path for $label"
  }
  set path [$end path]
  set start [get_full_name [[$path start_path] pin]]
  set stop [get_full_name [$path pin]]
  set slack [sta::format_time [$end slack] 3]
  puts "$label: $slack ns, $start to $stop ([$end check_role])"
}

# Name the worst paths
path_line "slow setup path" [find_timing_paths -corner slow -path_delay max -sort_by_slack]
path_line "fast hold path" [find_timing_paths -corner fast -path_delay min -sort_by_slack]

# Time each serial port check apart
set csn_registers [all_registers -clock csn -clock_pins]
set sclk_registers [all_registers -clock sclk -clock_pins]
set checks [list \
  "SDI setup" slow max [get_ports sdi] [get_clocks sclk] \
  "SDI hold" fast min [get_ports sdi] [get_clocks sclk] \
  "CSN lead" slow max [get_ports csn] [get_clocks sclk] \
  "CSN lag at the SCLK registers" fast min [get_ports csn] [get_clocks sclk] \
  "CSN lag at the CSN registers" slow max $sclk_registers [get_clocks csn] \
  "CSN high" slow max $csn_registers [get_clocks sclk] \
  "RSTN recovery to SCLK" slow max [get_ports rstn] [get_clocks sclk] \
  "RSTN removal from SCLK" fast min [get_ports rstn] [get_clocks sclk] \
  "RSTN recovery to CSN" slow max [get_ports rstn] [get_clocks csn] \
  "RSTN removal from CSN" fast min [get_ports rstn] [get_clocks csn] \
  "CSN to code" slow max $csn_registers [all_outputs]]

sta::redirect_file_begin port.rpt
report_check_types -min_pulse_width -verbose
sta::redirect_file_end
foreach {label corner delay from to} $checks {
  path_line "port check $label, $corner" \
    [find_timing_paths -corner $corner -path_delay $delay -from $from -to $to -sort_by_slack]
  sta::redirect_file_append_begin port.rpt
  report_checks -corner $corner -path_delay $delay -from $from -to $to -fields {slew cap}
  sta::redirect_file_end
}

# Report the falling edge of RSTN, which no check covers
sta::redirect_file_append_begin port.rpt
report_checks -corner slow -path_delay max -fall_from [get_ports rstn] -unconstrained \
  -fields {slew cap}
report_checks -corner fast -path_delay min -fall_from [get_ports rstn] -unconstrained \
  -fields {slew cap}
sta::redirect_file_end
