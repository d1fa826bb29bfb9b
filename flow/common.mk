# SETTINGS SHARED BY BOTH BLOCKS
export PLATFORM = sky130hd
export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

# The RTL is read at run time, so a new module in rtl/ is taken as it is.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_ARGS = -noabc

# LIBERTY CORNERS
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# The RX logic misses setup by several ns before the tree, which repair
# cannot recover, and repairing every endpoint took most of the run time.
# Repair therefore works on the worst 5 % of the failing endpoints, and the
# floorplan removes synthesis buffers instead of repairing unplaced timing.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1
export REMOVE_ABC_BUFFERS = 1

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
