# READ
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design tobera_logic
read_spef $::env(SPEF)
read_sdc $::env(SDC)

# ONE CORNER, 5% DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

# REPORT
report_checks -path_delay min_max -format full_clock_expanded -digits 3
puts "timed_endpoints = [llength [all_registers -data_pins]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
