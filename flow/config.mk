export DESIGN_NAME = kinline_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/logic/kinline_cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/kinline_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um and 20 um around it
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# the cells' fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/corner_slack.tcl
