PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dwa
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/dwa.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/dwa/constraint.sdc

# The platform's adder map builds the popcount from a chain of fa cells, about
# 1.3 ns each at the slow corner. ABC's own logic is shorter from therm to sel.
export ADDER_MAP_FILE :=

# CORNERS
# Liberty nearest the ss_cold and ff_hot corners. The kit has no view at 1.62 V or
# 1.98 V, so 1.60 V and 1.95 V stand in.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
