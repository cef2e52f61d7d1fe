read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(STA_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(STA_REPORT)
report_check_types -max_slew -max_capacitance -violators >> $::env(STA_REPORT)

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts "setup_slack_ns = [sta::format_time $setup 3]"
puts "hold_slack_ns = [sta::format_time $hold 3]"

# an unconstrained design reports an infinite slack
set worst [expr {min($setup, $hold)}]
if {abs($worst) > 1e-6} {
    puts "no constrained path"
    exit 1
}
puts "worst_slack_ns = [sta::format_time $worst 3]"
