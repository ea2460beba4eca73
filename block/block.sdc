current_design restick_block

create_clock -name virtual_clock -period 10.0
set_input_delay 2.0 -clock virtual_clock [all_inputs]
set_output_delay 2.0 -clock virtual_clock [all_outputs]
