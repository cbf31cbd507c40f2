export DESIGN_NAME = dowsa_logic
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the adders are mapped to ripple chains
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 40

# Repair at the slow and fast corners that the run script times
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Margins cover the 5 % derate, which the flow itself does not apply
export SETUP_SLACK_MARGIN = 0.6
export HOLD_SLACK_MARGIN  = 0.1

export NUM_CORES = 2

# Yosys's abc hangs where TMPDIR is long and TERM is dumb
export TMPDIR = /tmp
