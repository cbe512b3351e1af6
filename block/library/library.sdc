create_clock -name clk -period $::env(CLOCK_PERIOD) [get_ports $::env(CLOCK_PORT)]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports meet registers of a block beside it, on the same clock; D and RESET_B leave registers behind a tree
# like this block's (about 0.45 ns) and take their clock-to-Q, so they move 1 ns after CLK, which also
# keeps the hold check of launch0, fed straight from D, clear of the tree's latency
set_input_delay 1.0 -clock clk [get_ports {D RESET_B}]
set_output_delay 0.5 -clock clk [get_ports {OUT[*]}]
set_driving_cell -lib_cell figtox_buf_1 -pin X [get_ports {D RESET_B}]

# in fF, the Liberty's capacitive_load_unit
set_load 20 [all_outputs]
