# Phenda calibration logic figures

source [file join [file dirname [info script]] timing.tcl]

# Load one corner, so that no clock latency mixes corners
set corner $::env(PHENDA_CORNER)
set window $::env(PHENDA_WINDOW)
set session $::env(PHENDA_SESSION)
read_liberty $::env(PHENDA_LIB)
read_db $::env(PHENDA_ODB)
read_sdc $::env(PHENDA_SDC)
set_propagated_clock [all_clocks]

# Extract the routed nets and scale them to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(PHENDA_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
set spef $::env(PHENDA_OUT)/$session.spef
write_spef $spef
read_spef $spef
report_parasitic_annotation

# Write one figure
set figures [open $::env(PHENDA_OUT)/figures_$session.txt w]
proc figure { name value { style %.4f } } {
  puts $::figures [format "%s = $style" $name $value]
}

# Check that clk reaches the two clock gates and nothing else
set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
set clock_loads [lsort [lmap pin [get_pins -of_objects [get_nets clk]] {
  get_property [get_cells -of_objects $pin] ref_name
}]]
if { [llength $gates] != 2 || $clock_loads != {sg13g2_lgcp_1 sg13g2_lgcp_1} } {
  error "expected clk to drive the two clock gates only, found [llength $gates] gates and loads $clock_loads"
}

# Report slack and port timing at the slow and fast corners
# The worst slack includes the clock-gating checks of both gates, which are reported as well.
if { $corner == "slow" || $corner == "fast" } {
  report_checks -path_delay max -group_path_count 3 -digits 3
  report_checks -path_delay min -group_path_count 3 -digits 3
  report_checks -path_delay min_max -to [get_pins -of_objects $gates -filter "direction == input"] \
    -group_path_count 2 -endpoint_path_count 1 -digits 3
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

# Report power from the routed netlist's own switching
# run.sh simulates the routed netlist through the activity testbench and dumps one window during
# the search and one after done. Every pin must take its activity from the dump, because a pin
# left out would fall back on a propagated guess, so the annotation is kept for collect.py.
if { $window != "" } {
  read_vcd -scope phenda_cal_activity_tb/dut $::env(PHENDA_OUT)/activity_$window.vcd
  sta::redirect_file_begin $::env(PHENDA_OUT)/activity_$window.rpt
  report_activity_annotation -report_unannotated
  sta::redirect_file_end
  report_power
  set name [dict get { search power_search_typical_uw done power_after_done_typical_uw } $window]
  figure $name [expr { [lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6 }] %.2f
}

close $figures
