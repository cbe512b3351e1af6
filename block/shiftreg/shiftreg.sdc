create_clock -name clk -period $::env(CLOCK_PERIOD) [get_ports $::env(CLOCK_PORT)]
set_clock_uncertainty 0.1 [get_clocks clk]

# the clock reaches stage 0 last, about 1 ns after CLK, so the bench moves D 3.5 ns after each edge
# and releases RESET_B 3 ns after an edge, 2 ns before the first rising edge it clocks
set_input_delay 3.5 -clock clk [get_ports D]
set_input_delay 3.0 -clock clk [get_ports RESET_B]
set_driving_cell -lib_cell figtox_buf_1 -pin X [get_ports {D RESET_B}]

# Q drives the pad (at most 0.33 pF, python -m figtox.registers.padload) and a 10 pF board load, in fF, the
# Liberty's capacitive_load_unit.
# Through that load Q takes most of a 200 MHz period to cross, so the tester strobes each bit inside its eye
# in the period after the edge that launched it; on silicon Q is read at a reduced clock
set_load 10330 [get_ports Q]
set_output_delay 0.0 -clock clk [get_ports Q]
set_multicycle_path -setup 2 -to [get_ports Q]
set_multicycle_path -hold 1 -to [get_ports Q]
