# Final timing of kosa_count at one corner

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Count what the constraints leave out
set report $::env(CHECK_REPORT)
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay \
  -no_clock -multiple_clock -loops -generated_clocks > $report
set file [open $report]
set unconstrained [llength [lsearch -all -not [split [read $file] "\n"] {}]]
close $file

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "setup_slack_ns = %.3f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [sta::worst_slack -min]]
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts "setup_warnings = $unconstrained"
