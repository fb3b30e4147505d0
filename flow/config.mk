here := $(abspath $(dir $(DESIGN_CONFIG)))
cells := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(here)/../rtl/trim_sar.sv
export SDC_FILE = $(here)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# sign-off's default sky130hd corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(cells)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(cells)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 5 5 95 95
export PLACE_DENSITY_LB_ADDON = 0.2

# timing repair after the tree is built, with port budgets from the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl
export TRIM_SAR_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# before each legalisation
export PRE_DETAIL_PLACE_TCL = $(here)/padding.tcl
export PRE_CTS_TCL = $(here)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(here)/padding.tcl

export POST_FINAL_REPORT_TCL = $(here)/final_report.tcl

export OR_SEED = 1
