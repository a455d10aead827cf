# Control logic through the stock ORFS flow on ihp-sg13g2, read by flow/run
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = ihp-sg13g2

# every module of rtl/ but the co-simulation wrapper
export VERILOG_FILES = $(sort $(filter-out %/control_cosim.sv,$(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The platform would read ABC's period from the SDC's text, where ours is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 13333
# Area mapping leaves 6,500 cells against 7,200, with slack to spare inside the logic.
export ABC_AREA = 1

# The CTS stage unsets SDC_FILE before its hooks run, so the post-CTS hook finds the SDC here.
export CONTROL_SDC = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.72
# A site of padding each side gives the router room for Metal2 pin access, where nearly all its
# first-pass conflicts lay.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Port budgets count from the tree's mean arrival, so timing is repaired after the tree exists,
# with the SDC read again in the post-CTS hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after routing, without the decap cells, whose Metal1 the router has not seen.
# The fill cells hold only the two rails, which lie on the grid's own Metal1 followpins.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# per-corner slack of the routed design
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
