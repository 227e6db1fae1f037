# ----------------------------------------------------------------------------
# config.mk   ORFS configuration of the sequencer
# ----------------------------------------------------------------------------
FLOW_SOURCE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_SOURCE_DIR)/..)
CELL_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = selkie_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/selkie_seq.sv
export SDC_FILE           = $(FLOW_SOURCE_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The platform times tt alone. The two libraries below are the nearest that
# bound 1.62 to 1.98 V and 0 to 70 C, so repair sees both extremes.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export HOLD_SLACK_MARGIN = 0.1
