flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
project := $(patsubst %/,%,$(dir $(flow_dir)))

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(project)/rtl/*.sv))
export SDC_FILE = $(flow_dir)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# the kit's views nearest the slow corner (ss, 1.71 V, 125 C) and the fast one
# (ff, 1.89 V, -40 C); there is no 125 C view, so 1.60 V at 100 C stands in
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# spread and padded cells route in fewer repair passes, and the padding
# keeps the tie cells (conb_1) clear of their neighbours for npc.2
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export OR_SEED = 7

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timing is repaired after the tree by post_cts.tcl, from the propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export CTRL_SDC = $(flow_dir)/ctrl.sdc

# the stock final report gives the worst of both corners only
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_report.tcl
