# ============================================================================
# config.mk             OpenROAD flow of csdac_logic on sky130hd
# ============================================================================

FLOW_DIR     := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR  := $(realpath $(FLOW_DIR)/..)
SC_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd

export DESIGN_NAME     = csdac_logic
export DESIGN_NICKNAME = csdac_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/csdac_logic.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# The port buffers default to the smallest buffer, a clkdlybuf4s15_1 here,
# which adds 0.65 ns to every line at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# ----------------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------------
# Both ends of each process corner are timed, because the slowest and fastest
# temperature differ from cell to cell at these supplies.
export CORNERS                = slow_cold slow_hot fast_cold fast_hot
export SLOW_COLD_LIB_FILES    = $(SC_LIB)__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES     = $(SC_LIB)__ss_100C_1v60.lib
export FAST_COLD_LIB_FILES    = $(SC_LIB)__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES     = $(SC_LIB)__ff_100C_1v95.lib

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The stock repair after the clock tree is replaced by post_cts.tcl, which
# reads the constraints again once the tree is built.
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CSDAC_SDC              = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export PRE_FINAL_REPORT_TCL  = $(FLOW_DIR)/activity.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
