export DESIGN_NAME     = fritfold_logic
export DESIGN_NICKNAME = fritfold_logic
export PLATFORM        = sky130hd

# FRITFOLD_ROOT comes from fritfold/logic_flow.py, which runs the flow in build/flow/
export VERILOG_FILES      = $(FRITFOLD_ROOT)/rtl/fritfold_logic.sv
export SDC_FILE           = $(FRITFOLD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# sign-off's slow and fast corners, both repaired by the flow
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# about 50 flip-flops, loosely placed to keep the routing clean
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
# 4 um between core and die: with the default 1 um, met3 pins on the right edge sat against the
# core's VDD and the router needed 16 extra iterations to clear two spacing violations
export CORE_MARGIN      = 4
