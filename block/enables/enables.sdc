create_clock -name eclk -period $::env(CLOCK_PERIOD) [get_ports $::env(CLOCK_PORT)]
set_clock_uncertainty 0.1 [get_clocks eclk]

# SDI and RESET_B come from the tester, which moves them 1 ns after ECLK
set_input_delay 1.0 -clock eclk [get_ports {SDI RESET_B}]
set_driving_cell -lib_cell figtox_buf_1 -pin X [get_ports {SDI RESET_B}]

# EN drives the array's switch drivers, which hold still once a code is loaded
set_output_delay 0.5 -clock eclk [get_ports {EN[*]}]

# in fF, the Liberty's capacitive_load_unit
set_load 20 [all_outputs]
