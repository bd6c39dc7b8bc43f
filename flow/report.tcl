# Routed sequencer at one Liberty corner, with the sign-off derate
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY_FILE)
set ::clock_tree_built 1
read_sdc $::env(PROJECT_ROOT)/flow/selftest.sdc
read_spef $::env(RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# An unconstrained design reports a huge slack, which must not read as met
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if {abs($setup) > 1e4 || abs($hold) > 1e4} {
  error "no constrained path"
}
puts "setup_slack = $setup"
puts "hold_slack = $hold"
check_antennas
