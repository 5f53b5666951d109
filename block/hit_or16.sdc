# Constraints of the hit-OR block. The clock runs as a signal net until ek_clkbuf_4
# exists; the period is the pixel chip's 40 MHz bunch clock.
create_clock -name clk -period 25.0 [get_ports clk]
set_input_delay 2.0 -clock clk [get_ports {hit[*]}]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.010 [all_outputs]
set_input_transition 0.1 [all_inputs]
