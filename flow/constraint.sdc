# serial_load timing constraints
current_design serial_load

# Serial port timing, as the datasheet states it (ns)
set sclk_period 50.0
set sdi_setup 10.0
set sdi_hold 5.0
set csn_lead 15.0
set csn_lag 10.0
set csn_high 25.0
set rstn_recovery 10.0
set rstn_removal 10.0

# Serial clock
create_clock -name sclk -period $sclk_period -waveform [list 0 [expr $sclk_period / 2]] \
    [get_ports sclk]

# CSN rises csn_lag after an SCLK rising edge, stays high for csn_high and
# falls csn_lead before the next one, so CSN lead, lag and high time
# must add up to one SCLK period. A frame of two clocks in a 100 ns CSN period
# then times every crossing between the SCLK and CSN domains at those edges.
if { $csn_lag + $csn_high + $csn_lead != $sclk_period } {
    error "csn_lag, csn_high and csn_lead must add up to the SCLK period"
}
create_clock -name csn -period [expr 2 * $sclk_period] \
    -waveform [list $csn_lag [expr $csn_lag + $csn_high]] [get_ports csn]

# Serial data
set_input_delay -clock sclk -max [expr $sclk_period - $sdi_setup] [get_ports sdi]
set_input_delay -clock sclk -min $sdi_hold [get_ports sdi]

# RSTN release is held against each clock alone. The fixed phase between the
# two clocks would otherwise turn a margin against SCLK into one against CSN.
set_input_delay -clock sclk -max [expr $sclk_period - $rstn_recovery] [get_ports rstn]
set_input_delay -clock sclk -min $rstn_removal [get_ports rstn]
set_input_delay -clock csn -add_delay -max [expr 2 * $sclk_period - $rstn_recovery] \
    [get_ports rstn]
set_input_delay -clock csn -add_delay -min $rstn_removal [get_ports rstn]
set_false_path -from [get_clocks sclk] -through [get_ports rstn] -to [get_clocks csn]
set_false_path -from [get_clocks csn] -through [get_ports rstn] -to [get_clocks sclk]

# Input edges from 0.1 ns up to 2 ns, twice the edge of the mixed-signal bench
set_input_transition -min 0.1 [all_inputs]
set_input_transition -max 2.0 [all_inputs]

# Each code bit drives one code input of the macro (a few fF of gate and
# antenna diode) and up to 100 um of Metal2 at 0.17 fF/um, rounded up to 20 fF
set_load 0.02 [all_outputs]

# The code reaches the current switches with no further register. The output
# delay only keeps CSN rising to a settled code inside one CSN period.
set_output_delay 10.0 -clock csn [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
