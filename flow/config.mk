# syncpump_ctrl on sky130hd

export DESIGN_NAME = syncpump_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/syncpump_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# Corners
PDK_ROOT ?= /opt/pdk
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# The stock repair after the tree would keep the port budgets of the ideal clock. It is skipped
# and run again in post_cts.tcl once the SDC has been read against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SYNCPUMP_SDC_FILE = $(SDC_FILE)

# Reports
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
