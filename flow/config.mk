# abalun_ctrl on sky130hd

ABALUN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ABALUN_ROOT := $(abspath $(ABALUN_FLOW)/..)
ABALUN_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = abalun_ctrl
export DESIGN_NICKNAME = abalun_ctrl
export PLATFORM = sky130hd

# Sources, read by slang
export VERILOG_FILES = $(sort $(wildcard $(ABALUN_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# Adders
# The kit's full-adder cells map every adder as a ripple chain, 20 stages in the modulator, so
# the adder map is left out and ABC maps for speed.
export ADDER_MAP_FILE :=
export ABC_AREA = 0

# Constraints
# The flow drops SDC_FILE after synthesis, so the tree hook reads the same file as ABALUN_SDC.
export SDC_FILE = $(ABALUN_FLOW)/abalun_ctrl.sdc
export ABALUN_SDC = $(SDC_FILE)

# Timing corners
# The kit has no 125 C Liberty, so the slow corner is ss at 100 C and 1.60 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ABALUN_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ABALUN_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair effort
# Each repair works on the worst tenth of the failing endpoints and skips the last gasp, which
# bounds the flow's time while paths in the RTL miss by nanoseconds.
export TNS_END_PERCENT = 10
export SKIP_LAST_GASP = 1

# Floorplan and routing
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export FASTROUTE_TCL = $(ABALUN_FLOW)/fastroute.tcl

# Clock tree, then repair with the propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ABALUN_FLOW)/post_cts.tcl

# One thread
export NUM_CORES = 1
