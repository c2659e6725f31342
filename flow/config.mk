export DESIGN_NAME = melca_logic
export PLATFORM    = ihp-sg13g2

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/,frame_timer.sv trim_reg.sv melca_logic.sv)
export SDC_FILE      = $(DESIGN_DIR)/melca_logic.sdc

# CORNERS
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES are the 1.08 V, 125 C and
# 1.32 V, -40 C libraries, which span the VDDL range.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock grid stops with PDN-0185 on a 50 um core, because its TopMetal1
# straps need about 54 um. The ring sits in the 20 um margin.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.65

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The hook files are written into WORK_HOME by run.py.
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/place_fill.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# FINAL REPORT
export PRE_FINAL_REPORT_TCL  = $(WORK_HOME)/rename_clock_buffers.tcl
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/corner_slack.tcl

# RUN
export NUM_CORES = 2
export OR_SEED = 42
