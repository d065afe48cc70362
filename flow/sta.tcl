# The routed controller timed at each corner, one corner loaded at a time as sign-off does:
# the flow's final database and extracted parasitics, the kit's Liberty of that corner and
# flow/constraint.sdc with the tree built (propagated clock, 5% derate). Also counts the antenna
# violations of the routed wires. Prints "corner C setup_ws X" and "corner C hold_ws X" (ns),
# and "antenna_nets N" at the slow corner; check_setup's warnings (an unconstrained port or
# endpoint, a loop) stop flow/run.sh. The environment gives WQ_CORNER, WQ_LIB, WQ_ODB, WQ_SPEF
# and WQ_SDC.
read_liberty $::env(WQ_LIB)
read_db $::env(WQ_ODB)
read_spef $::env(WQ_SPEF)
set ::clock_tree_built 1
source $::env(WQ_SDC)
set c $::env(WQ_CORNER)
# every endpoint constrained, no loop, no clock missing: check_setup prints a Warning otherwise
check_setup -verbose
puts "corner $c setup_ws [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner $c hold_ws [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -unconstrained -path_delay max -digits 3
if { $c == "slow" } {
  set n [check_antennas]
  puts "antenna_nets $n"
}
