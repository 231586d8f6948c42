# the block has no clock of its own; a virtual one times the paths from pin to pin
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
