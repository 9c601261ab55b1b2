export DESIGN_NAME = add32
export PLATFORM = re12

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Structural netlist of our cells, so no synthesis and no tie cells; generate.py writes it and
# the pin placement
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/add32.v
export VERILOG_FILES = $(BLOCK_DIR)/add32.v
export SDC_FILE = $(BLOCK_DIR)/add32.sdc

# Keep the planned netlist
# As in add4, buffer removal and port buffering would take out re12_clkbuf_8 and add buffers on
# every port.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1

# Floorplan
# The core is 100 sites by 10 rows and starts ten sites and one row in from the die corner, so
# the tracks meet every cell at the same offsets. The planned cells fill 65% of it before taps.
export DIE_AREA = 0 0 55.2 48.96
export CORE_AREA = 4.6 4.08 50.6 44.88
export PLACE_DENSITY = 0.80

# Pins
# Every port is placed by pins.tcl, shuffled with a fixed seed and dealt round the four sides, so
# the router reaches each adder from every side instead of from pins that the placer has chosen.
export IO_CONSTRAINTS = $(BLOCK_DIR)/pins.tcl

# Fixed seed and iteration counts
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64
