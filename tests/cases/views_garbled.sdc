# Sampler timing constraints with an unclosed bracket

create_clock -name virtual_clock -period 200000
set_input_delay 0 -clock virtual_clock [all_inputs
set_load 0.004 [all_outputs]
