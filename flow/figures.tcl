# Phenda calibration logic figures

source [file join [file dirname [info script]] timing.tcl]

# Load one corner, so that no clock latency mixes corners
set corner $::env(PHENDA_CORNER)
read_liberty $::env(PHENDA_LIB)
read_db $::env(PHENDA_ODB)
read_sdc $::env(PHENDA_SDC)
set_propagated_clock [all_clocks]

# Extract the routed nets and scale them to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(PHENDA_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
set spef $::env(PHENDA_OUT)/$corner.spef
write_spef $spef
read_spef $spef
report_parasitic_annotation

# Write one figure
set figures [open $::env(PHENDA_OUT)/figures_$corner.txt w]
proc figure { name value { style %.4f } } {
  puts $::figures [format "%s = $style" $name $value]
}

# Report slack and port timing at the slow and fast corners
if { $corner == "slow" || $corner == "fast" } {
  report_checks -path_delay max -group_path_count 3 -digits 3
  report_checks -path_delay min -group_path_count 3 -digits 3
  figure setup_slack_${corner}_ns [worst_slack max]
  figure hold_slack_${corner}_ns [worst_slack min]
}
if { $corner == "slow" } {
  figure clock_to_output_ns [port_arrival max]
}
if { $corner == "fast" } {
  figure clock_to_output_fast_ns [port_arrival min]
}

# Count cells and core area once
if { $corner == "slow" } {
  set block [ord::get_db_block]
  set cells 0
  foreach inst [$block getInsts] {
    if { ![[$inst getMaster] isFiller] } {
      incr cells
    }
  }
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  figure cell_count $cells %d
  figure core_area_um2 [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }] %.1f
}

# Estimate power while the search runs and after done
# During the search cmp_out is taken as a fresh decision every cycle (0.5 transitions a cycle).
# After done every input is static and only the clock toggles.
if { $corner == "typical" } {
  set_power_activity -input_ports rst_n -activity 0
  set_power_activity -input_ports cmp_out -activity 0.5
  report_power
  figure power_search_uw [expr { [lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6 }] %.1f
  set_power_activity -input_ports cmp_out -activity 0
  report_power
  figure power_idle_uw [expr { [lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6 }] %.1f
}

close $figures
