PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT     ?= /opt/pdk
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = skotem_ctrl
export DESIGN_NICKNAME = skotem_ctrl
export PLATFORM        = sky130hd

# design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/skotem_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# abc takes the first period it finds in the SDC as picoseconds, so give it the oscillator's here
export ABC_CLOCK_PERIOD_IN_PS = 200000
export ABC_AREA               = 1

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# extraction rules of each corner for timing after the flow
RCX_RULES_PREFIX := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
SLOW_RCX_RULES   := $(RCX_RULES_PREFIX).max.calibre
FAST_RCX_RULES   := $(RCX_RULES_PREFIX).min.calibre

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# a conb_1 beside some cells breaks npc.2 in the GDS, so it keeps a site clear on each side at every legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL          = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# the port budgets count from the built tree, so timing is repaired in the hook after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export CTRL_SDC_FILE          = $(SDC_FILE)

# run
export NUM_CORES = 2
export OR_SEED   = 1
