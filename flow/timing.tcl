read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# CONSTRAINTS
# The SDC is read ahead of the SPEF, so its port loads are in place when the parasitics are annotated.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1

# EXTRACTION
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# REPORTS
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -format full_clock_expanded -digits 4
report_checks -path_delay min -fields {slew cap fanout} -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
