# one library corner a session, as sign-off reads it
set results $::env(FLOW_RESULTS)
set corner $::env(CHECK_CORNER)

read_db $results/6_final.odb
read_liberty $::env(CHECK_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# 5 % on every delay, early paths fast and late paths slow
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "check corner = $corner"
puts "check setup_slack_ns = [sta::worst_slack -max]"
puts "check hold_slack_ns = [sta::worst_slack -min]"
puts "check max_slew = [sta::max_slew_violation_count]"
puts "check max_capacitance = [sta::max_capacitance_violation_count]"
# the bare fanout count crashes openroad until a fanout report has set up its checks
report_check_types -max_fanout -violators
puts "check max_fanout = [sta::max_fanout_violation_count]"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# clocks toggle at their own periods and every other input at the default activity
if {$corner eq "typ"} {
  set_power_activity -input -activity 0.1
  foreach clock [all_clocks] {
    puts "check activity [get_name $clock] = [expr 1000.0 / [get_property $clock period]] MHz"
  }
  puts "check activity inputs = 0.1"
  report_power -digits 4
  report_design_area
}
