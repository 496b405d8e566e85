current_design tobera_logic

# CLOCK
set period 156.25
create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator's SR latch settles within a quarter period of the rising edge, and the
# flip-flops take it on the falling edge.
set_input_delay [expr {0.25 * $period}] -clock clk [get_ports cmp]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {rst_n test trim_in*}]

# OUTPUTS
# The switch lines drive the DAC gates and the pin BIT; each has a buffer of its own.
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.03 [all_outputs]
