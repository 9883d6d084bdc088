# Phenda calibration logic timing queries

# Read the worst slack, which is infinite where nothing is timed
proc worst_slack { delay } {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $delay]]
  if { abs($slack) > 1e3 } {
    error "no timed path for $delay"
  }
  return $slack
}

# Find the latest or earliest arrival at the DAC's ports
proc port_arrival { delay } {
  set ends [find_timing_paths -to [get_ports {code[*] swap}] -path_delay $delay \
    -group_path_count 100 -endpoint_path_count 1]
  if { [llength $ends] != 7 } {
    error "expected 7 timed DAC ports, found [llength $ends]"
  }
  set arrivals {}
  foreach end $ends {
    lappend arrivals [get_property [lindex [get_property $end points] end] arrival]
  }
  if { $delay == "max" } {
    return [tcl::mathfunc::max {*}$arrivals]
  }
  return [tcl::mathfunc::min {*}$arrivals]
}
