export DESIGN_NAME = figtox_enables
export VERILOG_FILE = $(DESIGN_DIR)/enables.v
export SDC_FILE = $(DESIGN_DIR)/enables.sdc

export CORE_UTILIZATION = 0.55
export PLACE_DENSITY = 0.7

export CLOCK_PORT = ECLK
export CLOCK_PERIOD = 5.0
export CLOCK_TREE = 1
export DONT_TOUCH =
