# Worst slack of the routed search logic at one corner

read_db $::env(SEARCH_ODB)
read_liberty $::env(SEARCH_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(SEARCH_SDC)

# Parasitics
# The kit's flow has one set of extraction rules, so the corner's RC is scaled from nominal after extraction.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEARCH_RULES)
set scale $::env(SEARCH_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(SEARCH_SPEF)
read_spef $::env(SEARCH_SPEF)
report_parasitic_annotation -report_unannotated

# Paths
report_checks -path_delay max -fields {slew capacitance} -digits 3
report_checks -path_delay min -fields {slew capacitance} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
