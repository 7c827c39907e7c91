export DESIGN_NAME = dsm_decimator
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/dsm_decimator.sv
export SDC_FILE           = $(DESIGN_DIR)/dsm_decimator.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CORNERS
# The kit has no Liberty at 1.62 V or 1.98 V. The slow corner takes 1.60 V at 100 C, beyond the
# range, and the fast one 1.95 V at -40 C, a little slower than 1.98 V for hold.
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR AFTER THE TREE
# post_cts.tcl replaces the stock repair after clock tree synthesis, so that the repair sees the
# SDC read again with the clock propagated through the built tree.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export DECIMATOR_SDC          = $(DESIGN_DIR)/dsm_decimator.sdc
