# SAR logic on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

# read the SystemVerilog
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc

# repair both ends of the range
# The kit has no ss library between 1.60 V and 1.76 V. ss at 1.60 V and -40 C
# bounds the range's 1.62 V floor and times slower there than at 100 C, so it is
# the slow corner. ff at 1.95 V, the highest supply inside 1.98 V, is the fast
# corner, and at -40 C it leaves less hold slack than at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# keep the decision fan-out one buffer deep
# Gate cloning put a second buffer level between the decision port and its 20
# bit registers, which cost 0.25 ns on the tightest path at the slow corner.
export SKIP_GATE_CLONING = 1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# rebuild port budgets on the built tree
# SDC_FILE is gone by the time POST_CTS_TCL runs, so the hook reads its own copy of the path.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAR_LOGIC_SDC = $(FLOW_DIR)/sar_logic.sdc
