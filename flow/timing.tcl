read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc [file join [file dirname [info script]] ventap_seq.sdc]
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# an unclocked port or register would drop out of the worst slack
if { ![check_setup -verbose] } {
  puts "timing: constraints incomplete"
  exit 1
}

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts "electrical_violations $electrical"
puts "setup_slack_ns [worst_slack -max]"
puts "hold_slack_ns [worst_slack -min]"
