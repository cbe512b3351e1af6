create_clock -name sclk -period $::env(CLOCK_PERIOD) [get_ports $::env(CLOCK_PORT)]
set_clock_uncertainty 0.1 [get_clocks sclk]

# D holds the front end's outputs, which stand still while CLK is stopped for a capture; CAPTURE and
# RESET_B come from the tester, which moves them 1 ns after SCLK
set_input_delay 0.5 -clock sclk [get_ports {D[*]}]
set_input_delay 1.0 -clock sclk [get_ports {CAPTURE RESET_B}]
set_driving_cell -lib_cell figtox_buf_1 -pin X [get_ports {D[*] CAPTURE RESET_B}]

# SOUT drives the pad (at most 0.33 pF, python -m figtox.registers.padload) and a 10 pF board load, in fF, the
# Liberty's capacitive_load_unit.
# Through that load SOUT takes most of a 200 MHz period to cross, so the tester strobes each bit inside its
# eye in the period after the edge that launched it; on silicon SOUT is read below 10 MHz
set_load 10330 [get_ports SOUT]
set_output_delay 0.0 -clock sclk [get_ports SOUT]
set_multicycle_path -setup 2 -to [get_ports SOUT]
set_multicycle_path -hold 1 -to [get_ports SOUT]
