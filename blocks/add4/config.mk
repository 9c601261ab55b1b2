export DESIGN_NAME = add4
export PLATFORM = re12

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Structural netlist of our cells, so no synthesis and no tie cells
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/add4.v
export VERILOG_FILES = $(BLOCK_DIR)/add4.v
export SDC_FILE = $(BLOCK_DIR)/add4.sdc

# Keep the planned netlist
# The default buffer removal and port buffering of global placement would take out re12_clkbuf_8
# and add buffers on every port.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1

# Floorplan
# The core of 80 sites by 8 rows starts ten sites and one row in from the die corner, because the
# tracks count from the die and must meet every cell at the same offsets. The cells fill about 15%
# of it, which leaves room for the taps and one met4 and one met5 strap of each supply.
export DIE_AREA = 0 0 46.0 40.8
export CORE_AREA = 4.6 4.08 41.4 36.72
export PLACE_DENSITY = 0.40

# Fixed seed and iteration counts
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64
