# ----------------------------------------------------------------------------
# sta.tcl             derated slack of the final database, one corner
# ----------------------------------------------------------------------------

# One corner in each session, so that no latency mixes two of them.
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $::env(FLOW_RESULTS)/6_final.sdc
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5 % derate, late paths slower and early ones faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "setup_slack [sta::worst_slack_cmd max]"
puts "hold_slack [sta::worst_slack_cmd min]"
