# one Liberty corner a session, so no clock latency mixes corners
read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(TIMING_REPORT)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $report
# the marker tells an empty list of violators from a missing one
set marker [open $report a]
puts $marker "design rule violators"
close $marker
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
