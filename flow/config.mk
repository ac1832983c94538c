# SHELQ_ROOT and SHELQ_SDC come from scripts/logic_flow.tcl
export DESIGN_NAME = shelq_ctrl
export DESIGN_NICKNAME = shelq_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(SHELQ_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(SHELQ_ROOT)/rtl
export SDC_FILE = $(SHELQ_SDC)

# Repair at both timing corners. The kit has no Liberty at 1.71 V: ss at 1.60 V and 100 C is as
# slow as ss at 1.71 V and -40 C lies between the -40 C views at 1.60 and 1.76 V, and ff at
# 1.95 V and -40 C is faster than the supply range allows.
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ripple adders from the platform map miss the slow corner by about 6 ns, so ABC builds them
export ADDER_MAP_FILE :=

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
