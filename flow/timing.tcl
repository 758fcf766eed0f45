# ----------------------------------------------------------------------------
# timing.tcl   routed pa_ctrl at one Liberty corner
# ----------------------------------------------------------------------------

# design and parasitics
foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_verilog $::env(TIMING_NETLIST)
link_design pa_ctrl
read_spef $::env(TIMING_SPEF)

# constraints, with the clock as built
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# reports
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3

# worst slacks
# format_time turns the seconds of worst_slack_cmd into the library's ns
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
