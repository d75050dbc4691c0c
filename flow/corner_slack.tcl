# =============================================================================
# corner_slack.tcl: worst slack of the routed logic at one corner
# =============================================================================

# Run through the flow's own 'make run' with CORNERS set to one corner. With
# both corners in one session a divided clock's latency mixes them, so each
# corner is timed alone on the final database and the flow's own SPEF.

if { [llength $::env(CORNERS)] != 1 } {
  error "one corner at a time, not '$::env(CORNERS)'"
}
set timed_corner $::env(CORNERS)
set report_file  $::env(REPORTS_DIR)/6_corner_$timed_corner.rpt
set partial_file $report_file.partial

# Final database of the flow
source $::env(SCRIPTS_DIR)/util.tcl
source_env_var_if_exists PLATFORM_TCL
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# A lost clock or constraint would leave its paths out of the slack
if { ![check_setup -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
         -generated_clocks -loops -multiple_clock] } {
  error "timing set-up incomplete at corner $timed_corner"
}

# Worst path of each path group, slack in ns, then the paths themselves
set report [open $partial_file w]
foreach {check side} {setup max hold min} {
  set paths [find_timing_paths -path_delay $side -group_path_count 1]
  if { [llength $paths] == 0 } {
    close $report
    error "no $check path at corner $timed_corner"
  }
  foreach path $paths {
    set endpoint [get_full_name [[$path path] pin]]
    puts $report [format "slack %s %s %.4f ns %s" $timed_corner $check \
                    [expr { [$path slack] * 1e9 }] $endpoint]
  }
}
close $report

foreach side {max min} {
  report_checks -path_delay $side -group_path_count 1 -format full_clock_expanded \
    >> $partial_file
}
report_clock_latency >> $partial_file

file rename -force $partial_file $report_file
