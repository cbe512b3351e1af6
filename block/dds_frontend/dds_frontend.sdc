create_clock -name clk -period $::env(CLOCK_PERIOD) [get_ports $::env(CLOCK_PORT)]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports meet the chip top's registers, which share the clock
set_input_delay 0.5 -clock clk [get_ports {FCW[*] RESET_B}]
set_output_delay 0.5 -clock clk [get_ports {SA[*] SB[*] SYNC}]
set_driving_cell -lib_cell figtox_buf_1 -pin X [get_ports {FCW[*] RESET_B}]

# in fF, the Liberty's capacitive_load_unit
set_load 20 [all_outputs]
