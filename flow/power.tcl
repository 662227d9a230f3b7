# Standby power of the routed search logic from a simulation dump

read_db $::env(SEARCH_ODB)
read_liberty $::env(SEARCH_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(SEARCH_SDC)
read_spef $::env(SEARCH_SPEF)

# Activities
read_vcd -scope standby_tb/dut $::env(SEARCH_VCD)
report_activity_annotation

# Power
report_power -digits 6
