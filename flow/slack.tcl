define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
# worst_slack_scene gives seconds, and every path group (data and asynchronous) counts
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "setup_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
  puts "hold_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
