# Search logic constraints

# Port budgets count from the tree's mean arrival once it is built, and from the ideal clock before.
source /opt/signoff/sdc.tcl

# Clock
create_clock -name CLK -period 5.0 [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Timed ports
set outside [at_mean_arrival CLK]
set registered_outputs [get_ports {SENSE_EN SAMPLE STROBE ATTEN NOTCH[*] CODE[*] DONE FOUND LIMIT}]

# The comparator decides after the STROBE pulse that the search drives, and its decision is read two edges
# later, so one cycle with half a period outside is a bound with margin.
set_input_delay {*}$outside -max 2.5 [get_ports LOWER]
set_input_delay {*}$outside -min 0.1 [get_ports LOWER]

# The radio's registers on the same clock keep 2 ns of the period for their own logic and wiring.
set_output_delay {*}$outside -max 2.0 $registered_outputs
set_output_delay {*}$outside -min 0.0 $registered_outputs

# Exceptions
# RSTN is asynchronous and is released through the two-flop reset synchroniser.
set_false_path -from [get_ports RSTN]
# EN and SEARCH are asynchronous to CLK and each enters a two-flop synchroniser.
set_false_path -from [get_ports {EN SEARCH}]
# AUTO is a quasi-static mode pin that enters its synchroniser and the code select.
set_false_path -from [get_ports AUTO]
# TRIM is a quasi-static code that reaches NOTCH and CODE only through the code select.
set_false_path -from [get_ports {TRIM[*]}]
