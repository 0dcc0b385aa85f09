DR_FLOW := $(dir $(realpath $(DESIGN_CONFIG)))
DR_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = dr_calctl
export DESIGN_NICKNAME = dr_calctl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DR_FLOW)../dr_calctl.sv
export SDC_FILE      = $(DR_FLOW)constraint.sdc
# SDC_FILE is unset after the tree; the post-tree script reads this one
export DR_SDC        = $(DR_FLOW)constraint.sdc

# repaired at both corners; synthesis maps to the typical view
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(DR_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(DR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.5

# timing repair after the tree runs in the hook, against the SDC sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DR_FLOW)post_cts.tcl

# conb_1 padding before each legalisation (npc.2)
export PRE_DETAIL_PLACE_TCL = $(DR_FLOW)padding.tcl
export PRE_CTS_TCL          = $(DR_FLOW)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DR_FLOW)padding.tcl

export NUM_CORES = 2

# each corner's worst slack, after the final extraction
export POST_FINAL_REPORT_TCL = $(DR_FLOW)corner_report.tcl
