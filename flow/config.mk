export DESIGN_NAME = darsa_bist
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)/../rtl/darsa_bist.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Slow is ss at -40 C and 1.44 V, below the macro's 1.5 V floor. Fast is ff at -40 C and 1.95 V,
# quicker than the macro's ff_hot, to bound the hold of the core's test port.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
