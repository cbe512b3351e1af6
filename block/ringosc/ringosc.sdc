# the ring has no clock port, so its clock is declared on the ring node that clocks the divider
# CLOCK_PERIOD of config.mk lies below the routed ring's shortest period, which it has at the fast corner
create_clock -name ring -period $::env(CLOCK_PERIOD) [get_pins stage30/Y]
set_propagated_clock [all_clocks]

# STA breaks the ring's own loop and leaves its frequency to the bench, so the one path timed is the first
# stage's toggle (divide0/Q through toggle0 to divide0/D). The later stages are clocked from register outputs,
# which STA treats as data, and repeat the same path at 2, 4 and 8 times the period.

# OUT drives the pad (at most 0.33 pF, python -m figtox.registers.padload) and a 10 pF board load, in fF, the
# Liberty's capacitive_load_unit
set_load 10330 [get_ports OUT]

# OUT is given no output delay, which would time nothing. divide3 is clocked from a register output, so no clock
# that STA knows reaches OUT, and the bench judges its edges.
