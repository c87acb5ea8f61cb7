# ==================================================================================================
# config.mk: sequencer on sky130hd, stock ORFS flow
# ==================================================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
PDK_ROOT     ?= /opt/pdk

# ---- Design ------------------------------------------------------------------------------------
export DESIGN_NAME        = mentune_seq
export DESIGN_NICKNAME    = mentune_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/mentune_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export WORK_HOME          = $(PROJECT_ROOT)/build/flow

# ORFS would read ABC's period from the SDC's text in picoseconds, so it is set here.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# ---- Corners -----------------------------------------------------------------------------------
LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and placement -------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ---- Repair ------------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.1

# Two threads, because the flow shares the machine with the ngspice runs.
export NUM_CORES = 2
