# ORFS configuration of dco_ctrl on ihp-sg13g2, run by scripts/ctrl_flow.tcl (which sets WORK_HOME
# under build/flow). Settings for this kit follow the flow traps that signoff's help names ("closing").
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME = dco_ctrl
export DESIGN_NICKNAME = dco_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dco_ctrl.sv
# the settling figure that the logic shares with the model (rtl/bhc_timing.svh)
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The stock flow repairs one corner: repair at both, with the kit's slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) Liberty, and a hold margin.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A small block of about 60 cells: a fixed die, small enough to route in a few minutes
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most, and a buffer distance
# at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid: Metal1 to Metal5 at 0.48 in x and 0.42 in y, and a
# layer adjustment of 0.3 for the global router.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The SDC's port checks name only ports; metal fill is not needed for the figures read here.
export USE_FILL = 0
