# vco_cal on sky130hd

# Locate the project from this file
export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = sky130hd
export DESIGN_NAME = vco_cal

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/vco_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/vco_cal.sdc

# Keep synthesis off the muxes
# The counter's enable reaches every bit through a mux select, which at the
# ss -40 C 1.60 V corner cost 0.7 ns and left fdiv 0.2 ns short. The platform
# appends its own list to this one.
export DONT_USE_CELLS = \
  sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__mux2_8 \
  sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__mux2i_4

# Floorplan
# At 30 % the output pins sat against the supply straps, and detailed
# routing took 36 iterations to clear the spacing violations there.
export CORE_UTILIZATION = 20

# Repair corners
export LIBERTY_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# Share the machine with simulations
export NUM_CORES = 2
