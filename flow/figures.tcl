# Routed timing at one corner

foreach name {DWA_CORNER DWA_LIBERTY DWA_ODB DWA_SPEF DWA_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set corner $::env(DWA_CORNER)

# load the routed design
foreach library $::env(DWA_LIBERTY) {
  read_liberty $library
}
read_db $::env(DWA_ODB)
read_sdc $::env(DWA_SDC)
read_spef $::env(DWA_SPEF)
set_propagated_clock [all_clocks]

# Set the derate here as well, so that the figures keep it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc figure {name value} {
  puts [format "figure %s %s %.4f" $::corner $name $value]
}

# worst slacks, every check
figure setup_slack_ns [worst_slack -max]
figure hold_slack_ns [worst_slack -min]

# delay through the rotator from the comparators' ports
set through 0.0
set ends [find_timing_paths -from [get_ports {therm[*]}] -to [get_ports {sel[*]}] \
  -path_delay max -group_path_count 1000 -endpoint_path_count 1]
if {[llength $ends] == 0} {
  error "no path from therm to sel"
}
foreach end $ends {
  set path [$end path]
  set delay [expr {[$path arrival] - [[$path start_path] arrival]}]
  set through [expr {max($through, $delay)}]
}
figure therm_to_sel_ns [sta::time_sta_ui $through]

# delay from the rising edge at the clock port through the pointer
set launched 0.0
set ends [find_timing_paths -from [all_registers -rise_clock clk] -to [get_ports {sel[*]}] \
  -path_delay max -group_path_count 1000 -endpoint_path_count 1]
if {[llength $ends] == 0} {
  error "no path from the pointer to sel"
}
foreach end $ends {
  set launched [expr {max($launched, [[$end path] arrival])}]
}
figure clk_to_sel_ns [sta::time_sta_ui $launched]

# antenna check of the final routing
puts "figure $corner antenna_nets [check_antennas]"
