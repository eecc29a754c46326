# One corner a session, so that no figure mixes the slow and fast libraries.
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(ROUTED_ODB)
read_sdc $::env(SDC)
read_spef $::env(ROUTED_SPEF)

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
