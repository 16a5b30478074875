# Trim search on sky130hd

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_search.sv
export SDC_FILE = $(PROJECT_DIR)/flow/trim_search.sdc

# Keep the SDC's path for the post-CTS step, where SDC_FILE is unset
export SEARCH_SDC = $(SDC_FILE)

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Repair at both corners
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.15

# Repair after CTS with the SDC read again on the built tree.
# run_flow.sh writes this step into the work folder.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl
