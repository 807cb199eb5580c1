# Sampler timing constraints

# Time inputs to outputs against a virtual clock. Its period of 300 us
# holds the routed sampler's slowest path at ss.
create_clock -name virtual_clock -period 300000
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]

# Drive every input from hadra_xor2_1 and load every output with 4 fF,
# given in pF as the Liberty gives loads. OpenSTA reads a port without
# them at 0 ns or 0 pF, under the first entry of the Liberty's index.
set_driving_cell -lib_cell hadra_xor2_1 -pin X [all_inputs]
set_load 0.004 [all_outputs]
