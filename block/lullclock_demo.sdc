# lullclock_demo timing constraints

set clock_period 10.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
