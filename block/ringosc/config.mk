export DESIGN_NAME = figtox_ringosc
export VERILOG_FILE = $(DESIGN_DIR)/ringosc.v
export SDC_FILE = $(DESIGN_DIR)/ringosc.sdc

export CORE_UTILIZATION = 0.55
export PLACE_DENSITY = 0.7

# the clock is declared by the SDC on the ring node stage30/Y, so there is no port and no tree
export CLOCK_PORT =
export CLOCK_PERIOD = 2.0
export CLOCK_TREE = 0
export DONT_TOUCH =
