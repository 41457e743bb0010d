# sinc2_dec on sky130hd, for the stock OpenROAD flow
export DESIGN_NAME = sinc2_dec
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sinc2_dec.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sinc2_dec.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair against both Liberty corners. The kit has no 125 C view of these cells, so the slow
# corner is the 100 C one at 1.60 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
