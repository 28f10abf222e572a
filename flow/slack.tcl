# one liberty at a time, since a session with both corners mixes their clock latencies
foreach file $::env(LONMDAC_LIBERTY) {
  read_liberty $file
}
read_db $::env(LONMDAC_RESULTS)/6_final.odb
read_spef $::env(LONMDAC_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(LONMDAC_SDC)

# the output loads set after the first spef are timed only once it is read again
read_spef $::env(LONMDAC_RESULTS)/6_final.spef

report_parasitic_annotation -report_unannotated
if {![check_setup -verbose]} {
  error "constraints leave part of the design untimed"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    error "no constrained path, the worst slack reads $slack"
  }
}
puts [format "figure setup_slack_ns %.3f" $setup]
puts [format "figure hold_slack_ns %.3f" $hold]
