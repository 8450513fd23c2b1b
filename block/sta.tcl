# ---------------------------------------------------------------------------
# sta.tcl -- OpenSTA on the routed block at one corner
# ---------------------------------------------------------------------------
read_db $::env(BLOCK_ODB)
read_liberty $::env(BLOCK_LIBERTY)
read_sdc $::env(BLOCK_SDC)
read_spef $::env(BLOCK_SPEF)
set_propagated_clock [all_clocks]

# summary lines first, then the reports they come from
puts "corner $::env(BLOCK_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_clock_skew -digits 3
report_clock_min_period
report_check_types -min_pulse_width -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "hold violations [sta::endpoint_violation_count min]"
puts "setup violations [sta::endpoint_violation_count max]"
