# One module of the controller through the stock ORFS flow to 6_final; flow/run.sh passes MODULE,
# SOURCES (absolute paths) and UTILIZATION.
export DESIGN_NAME = $(MODULE)
export DESIGN_NICKNAME = $(MODULE)
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SOURCES)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE = $(dir $(DESIGN_CONFIG))cam_ctrl.sdc

# floorplan
export CORE_UTILIZATION = $(UTILIZATION)
export PLACE_DENSITY = 0.55

# The stock tracks miss the cells' grid, so Metal1 to Metal5 take the cell pitches.
export MAKE_TRACKS = $(dir $(DESIGN_CONFIG))make_tracks.tcl
export FASTROUTE_TCL = $(dir $(DESIGN_CONFIG))fastroute.tcl

# The stock list places decap cells, which the detailed router leaves with violations.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The floorplan's buffer removal would take out the reset buffer and the hold delay cells.
export PRE_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))keep_cells.tcl

# Every port of the always-on half stays inside the macro, so its 47 port buffers would only add
# leakage on vdd through sleep.
ifeq ($(MODULE),cam_ctrl_aon)
export DONT_BUFFER_PORTS = 1
endif

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
