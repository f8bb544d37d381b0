export DESIGN_NAME     = dunring_trim
export DESIGN_NICKNAME = dunring_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DUNRING_ROOT)/rtl/dunring_trim.sv
export SDC_FILE           = $(DUNRING_ROOT)/flow/dunring_trim.sdc
export DUNRING_SDC        = $(DUNRING_ROOT)/flow/dunring_trim.sdc
export SYNTH_HDL_FRONTEND = slang
export DUNRING_ROOT

# CORNERS
# The slow and fast libraries are the cell corners nearest the IP's own ss
# (1.62 V, -40 C) and ff (1.98 V, 85 C) corners.
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
# The margin keeps the power grid's met3 via pads clear of the met3 pins on
# the die edge, which they otherwise pass at 0.19 um (m3.2).
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55
export PRE_DETAIL_PLACE_TCL = $(DUNRING_ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(DUNRING_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DUNRING_ROOT)/flow/padding.tcl

# TIMING REPAIR
# Hold is repaired after the clock tree by POST_CTS_TCL, with the SDC read
# again so that the port budgets follow the built tree.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DUNRING_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(DUNRING_ROOT)/flow/corner_slack.tcl
