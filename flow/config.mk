# trim_reg through the stock flow; PROJECT_ROOT and WORK_HOME come from benches/flow.tcl
export DESIGN_NAME = trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_reg.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_reg.sdc
export SYNTH_HDL_FRONTEND = slang

# repair against both corners at once
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the platform's power ring needs 17.5 um a side around the core
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.35

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, which also routes in a third of the time
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
