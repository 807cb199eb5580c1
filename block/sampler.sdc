# Sampler timing constraints

# Time the paths from the inputs to the outputs against a virtual clock.
# The routed sampler's slowest path takes about 1.5 us at tt and 154 us
# at ss, so the period of 200 us holds both corners.
create_clock -name virtual_clock -period 200000
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]

# Drive every input from the X output of hadra_xor2_1, the cell that drives
# the sampler's own inner nets, so that each input pin sees a slew inside
# the Liberty's index at both corners. An input with no driving cell is
# read at 0 ns, under the index.
set_driving_cell -lib_cell hadra_xor2_1 -pin X [all_inputs]

# Load every output with 4 fF, given in pF as the Liberty's unit is. An
# output with no load is read at 0 pF, under the index.
set_load 0.004 [all_outputs]
