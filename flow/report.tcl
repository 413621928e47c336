# Sign-off figures of the routed controller, read from the flow's results (openroad -exit):
# worst setup and hold slack at each Liberty corner (slow, fast) with the 5 % derate of
# flow/constraint.sdc, the routed wires' parasitics from the flow's extraction (6_final.spef),
# and the antenna violations of the routed database. Written as "name = value" lines to stdout.
set results $::env(MARCH_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
set ::clock_tree_built 1
read_sdc $::env(MARCH_SDC)
read_spef $results/6_final.spef

foreach corner {slow fast} {
  set s [sta::worst_slack -corner $corner -max]
  set h [sta::worst_slack -corner $corner -min]
  puts [format "report: setup_slack_ns_%s = %.4f" $corner $s]
  puts [format "report: hold_slack_ns_%s = %.4f" $corner $h]
}
# paths behind the figures, for the log
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

set n_ant [check_antennas -report_file $results/antenna.rpt]
puts [format "report: antenna_violations = %d" $n_ant]
puts [format "report: instances = %d" [llength [[ord::get_db_block] getInsts]]]
