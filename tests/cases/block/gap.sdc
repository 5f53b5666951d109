# Test case of the block flow: no clock, only the ports' drive and load.
set_input_transition 0.1 [all_inputs]
set_load 0.010 [all_outputs]
