# Trim search through the stock ORFS flow on ihp-sg13g2 (flow/run.sh runs it).
ROOT ?= $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = astartrim_sar
export DESIGN_NICKNAME = astartrim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT)/rtl/astartrim_sar.sv
# The RTL instantiates the kit's clock gate (sg13g2_lgcp_1) under SYNTHESIS. The platform lists the
# cell as dont_use, which only keeps the tools from adding one: the instance stays.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ROOT)/flow/constraint.sdc

# both corners repaired, each with its own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# small die: 25 flops and about 150 gates
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Liberty's fanout of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, a third of the routing time
export MAKE_TRACKS = $(ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ROOT)/flow/fastroute.tcl

# no decap cells: they break the density rules before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# shared machine: two threads
export NUM_CORES = 2
