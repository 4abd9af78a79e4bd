# ctrl on sky130hd through the stock flow
LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(LOGIC_FLOW_DIR)/../../rtl/ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)/ctrl.sdc
export CTRL_SDC = $(LOGIC_FLOW_DIR)/ctrl.sdc

# VDDA is 1.71 to 1.89 V from -20 to 85 C, inside these two views. At 1.60 V the cells are
# slower cold than hot (1.40 against 1.67 ns of slack), so the slow view is the -40 C one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The tree's own repair is replaced by post_cts.tcl, which reads the SDC again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl

# about 40 cells, so one power stripe each way is enough
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.40

export GPL_ROUTABILITY_DRIVEN = 0
export DETAILED_ROUTE_END_ITERATION = 8

# one thread, since CI runs it beside the analog benches
export NUM_CORES = 1
