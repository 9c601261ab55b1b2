# re12 platform for OpenROAD-flow-scripts; give PLATFORM_DIR as the path of this folder

export PROCESS = 130
REPOSITORY := $(abspath $(PLATFORM_DIR)/../..)
RE12_CELLS = re12_inv_1 re12_clkbuf_8 re12_fa_1 re12_tap

# Technology, site and cells
# The kit's hd technology LEF already has the 0.34 um met1 and 0.46 um met2 pitches of our grid.
# ORFS reads SC_LEF as one file, so it holds our site and the cells follow as further LEFs.
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(REPOSITORY)/lef/re12site.lef
export ADDITIONAL_LEFS += $(RE12_CELLS:%=$(REPOSITORY)/lef/%.lef)
export LIB_FILES = $(REPOSITORY)/lib/re12__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(RE12_CELLS:%=$(REPOSITORY)/build/re12/gds/%.gds) $(ADDITIONAL_GDS)

export PLACE_SITE = re12site

# ORFS's scripts read this list, and no re12 cell is kept from the tools
export DONT_USE_CELLS ?=

# Tap and fill
# re12_fill comes with the rest of the core; until then the one-site tap fills every gap, so the
# n-well stays whole between cells (nwell.2a)
export TAP_CELL_NAME = re12_tap
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS ?= re12_tap

# Tie cells
# TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT stay unset because re12_tiehilo is not drawn yet, and a
# kit cell must never stand in for it. Blocks therefore enter as structural netlists
# (SYNTH_NETLIST_FILES, no synthesis) and set SKIP_REPAIR_TIE_FANOUT=1.
export SKIP_REPAIR_TIE_FANOUT ?= 1

# Timing and design repair
# re12 has no data buffer yet, so the resizer cannot run; no_resizer.tcl says why
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/no_resizer.tcl
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/no_resizer.tcl
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/no_resizer.tcl
export SKIP_CTS_REPAIR_TIMING ?= 1
export SKIP_INCREMENTAL_REPAIR ?= 1

# Static IR drop of the final report, on the supplies that pdn.tcl makes
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1

# Antenna repair
# We have no diode cell, so both repair passes are off; `make antenna` runs check_antennas on
# every routed block instead.
export SKIP_ANTENNA_REPAIR ?= 1
export SKIP_ANTENNA_REPAIR_POST_DRT ?= 1

# Floorplan and power
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export PLACE_DENSITY ?= 0.60

# Routing
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# Parasitics
# The metal stack is the kit's hd stack, so the layer RC and the OpenRCX rules of ORFS's sky130hd
# platform hold for it; they are read where they lie. ORFS sources setRC.tcl from PLATFORM_DIR by
# name, so ours is a one-line script that sources sky130hd's.
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# Final GDS merge with KLayout, on the sky130 layer map of ORFS's sky130hd technology
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt

