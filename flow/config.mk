# rom_cal on the stock flow

ROM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROM_ROOT := $(patsubst %/,%,$(dir $(ROM_FLOW_DIR)))

# Design
export DESIGN_NAME = rom_cal
export DESIGN_NICKNAME = rom_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(ROM_ROOT)/rtl/rom_cal.sv
export SDC_FILE = $(ROM_FLOW_DIR)/rom_cal.sdc

# Keep the SDC path for post_cts.tcl, because the flow drops SDC_FILE after synthesis
export ROM_CAL_SDC = $(SDC_FILE)

# Synthesis with the clock gate on the kit cell
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(ROM_FLOW_DIR)/clock_gate.tcl
export ROM_CLOCK_GATE_MAP = $(ROM_FLOW_DIR)/clock_gate_map.v

# Corners: slow and fast for timing, typical for power
export CORNERS = slow fast typ
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(ROM_FLOW_DIR)/make_tracks.tcl

# Clock tree, within the kit's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROM_FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(ROM_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ROM_FLOW_DIR)/fillers.tcl

# Figures
export POST_FINAL_REPORT_TCL = $(ROM_FLOW_DIR)/figures.tcl
