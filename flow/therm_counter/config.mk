flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
root_dir := $(abspath $(flow_dir)/../..)

export DESIGN_NAME = therm_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(root_dir)/logic/therm_counter.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export WORK_HOME ?= $(root_dir)/build/flow
export NUM_CORES ?= 2

# timing at both library corners
# the stock flow repairs one corner unless both are loaded together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50

# the platform tracks miss the cell grid and slow detailed routing down
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# liberty caps fanout at 8, clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# plain fillers, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl
