# irota_ctrl routed timing at one corner
# Inputs from the environment: FLOW_CORNER, FLOW_LIBERTY, FLOW_ODB, FLOW_SPEF, FLOW_SDC, FLOW_REPORT.

# Load the corner and the routed design
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check the constraints
report_check_types -violators
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# Write the figures
# worst_slack covers recovery and removal too; an unconstrained design gives a huge value, which
# the bench refuses.
set figures [open $::env(FLOW_REPORT) w]
puts $figures "corner $::env(FLOW_CORNER)"
puts $figures "liberty [file tail $::env(FLOW_LIBERTY)]"
puts $figures [format "setup_slack_ns %.4f" [sta::worst_slack -max]]
puts $figures [format "hold_slack_ns %.4f" [sta::worst_slack -min]]
puts $figures [format "setup_tns_ns %.4f" [sta::total_negative_slack -max]]
puts $figures [format "cells %d" [llength [get_cells *]]]
close $figures
