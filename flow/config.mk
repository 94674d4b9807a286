# ----------------------------------------------------------------------------
# config.mk: sar_ctrl on ihp-sg13g2 through the kit's stock OpenROAD flow (ORFS)
# ----------------------------------------------------------------------------
# flow/run.sh passes this file as DESIGN_CONFIG; paths from the project's root, exported by flow/run.sh
export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
# SDC_FILE is unset when POST_CTS_TCL runs: flow/post_cts.tcl reads the SDC under this name.
export SAR_CTRL_SDC  = $(PROJECT_ROOT)/flow/constraint.sdc

# The stock flow repairs one corner unless given both extremes of sg13g2_stdcell.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A small die: about 190 cells (about 3,000 um2) at 30 % inside the platform's 17.5 um
# power-ring margin.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree: leaves in clusters of at most 8, and
# buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree: the SDC is read again after the tree is built
# (flow/post_cts.tcl), before timing repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# The platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows): 0.48 in x and
# 0.42 in y on Metal1 to Metal5, and a global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Pins on the top and bottom edges only. On the left and right edges the Metal1 rails run
# into the power ring through via stacks on every row, and a Metal3 pin beside one held
# detailed routing for 26 iterations (144 s) before the last spacing violation cleared.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Fill without decap cells (the platform's list has them; they are not clean before detailed routing).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
