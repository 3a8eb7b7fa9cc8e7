export DESIGN_NAME     = dqslice_ctrl
export DESIGN_NICKNAME = dqslice_ctrl
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/dqslice_ctrl.sv $(RTL_DIR)/regs.sv $(RTL_DIR)/zq_cal.sv \
                       $(RTL_DIR)/rd_train.sv $(RTL_DIR)/prbs_gen.sv $(RTL_DIR)/prbs_check.sv \
                       $(RTL_DIR)/tx_2to1.sv $(RTL_DIR)/rx_1to2.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timed at the kit's slow and fast Liberty: ss at 100 C and 1.60 V, ff at -40 C and 1.95 V.
# The typical file stays the flow's LIB_FILES for synthesis only.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The hold repair aims 50 ps past zero, so that the fast corner keeps a margin after routing.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Yosys's own prefix adders in place of the kit's full-adder cells, whose ripple chains were the
# slow corner's longest paths
export ADDER_MAP_FILE =

# A sparse core routes in a few detailed-routing passes, where 40 % took 3,600 CPU s.
export CORE_UTILIZATION ?= 30
export PLACE_DENSITY    ?= 0.45
export TNS_END_PERCENT  = 100

# The derate again after each timing step reads its SDC, and each corner's slack at the end
export PRE_FLOORPLAN_TCL                = $(FLOW_DIR)/derate.tcl
export PRE_GLOBAL_PLACE_TCL             = $(FLOW_DIR)/derate.tcl
export PRE_RESIZE_TCL                   = $(FLOW_DIR)/derate.tcl
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/derate.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/derate.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/derate.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/derate.tcl
export PRE_DETAIL_ROUTE_TCL             = $(FLOW_DIR)/derate.tcl
export PRE_FINAL_REPORT_TCL             = $(FLOW_DIR)/derate.tcl
export POST_FINAL_REPORT_TCL            = $(FLOW_DIR)/corner_report.tcl

# ROUTING
# The global router keeps 60 % of met1 and 30 % of met2 free, which cuts detailed routing's
# violations after its first pass by a third (doc/attempts/flow_timing.md, attempts 5 and 6).
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Antenna repair after global routing with a 60 % ratio margin, in place of the stock repair
export MAX_REPAIR_ANTENNAS_ITER_GRT =
export POST_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)/antenna_grt.tcl
export ANTENNA_RATIO_MARGIN   = 60
export ANTENNA_MARGIN_ITER    = 10
# Detailed routing on the global router's access points (the stock arguments and -no_pin_access);
# flow/antenna_drt.tcl repairs what antennas remain with the stock routing and its pin access.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(FLOW_DIR)/antenna_drt.tcl
