export DESIGN_NAME = figtox_shiftreg
export VERILOG_FILE = $(DESIGN_DIR)/shiftreg.v
export SDC_FILE = $(DESIGN_DIR)/shiftreg.sdc

export CORE_UTILIZATION = 0.55
export PLACE_DENSITY = 0.7

# the clock buffers are written in the Verilog so that the clock runs against the data
export CLOCK_PORT = CLK
export CLOCK_PERIOD = 5.0
export CLOCK_TREE = 0
export DONT_TOUCH = clock_buffer* clock*
