# the latches' enable comes from clk through xl_clkbuf_2; every other pin is timed against the same clock
create_clock -name clk -period 10 [get_ports clk]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 0 -clock clk $inputs
set_output_delay 0 -clock clk [all_outputs]
