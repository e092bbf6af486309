# lf_seq through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk   (flow/run.sh does it, in its own work folder)
# Paths are relative to the project's root (the flow runs there); WORK_HOME comes from flow/run.sh.

export DESIGN_NAME     = lf_seq
export DESIGN_NICKNAME = lf_seq
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJ_DIR := $(abspath $(FLOW_DIR)/..)

# SYNTHESIS
export VERILOG_FILES      = $(PROJ_DIR)/rtl/lf_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export ABC_AREA           = 1

# CORNERS: repair at both, 5 % derate in the SDC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# FLOORPLAN: 100 um core (the power ring's minimum), 20 um inside a 140 um die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# TRACKS AND ROUTING: tracks on the cells' grid, layer adjustment 0.3
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE: Liberty's fanout limit of 8 binds the tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL: no decap cells; the platform's density fill (its global density rules still read on a chip, not a 140 um block)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# FINAL: worst setup and hold slack a corner, into the flow's own reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
