# bhitti_ctrl on sky130hd
FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(realpath $(FLOW_DIR)/../rtl)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = bhitti_ctrl
export DESIGN_NICKNAME = bhitti_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The platform maps sums onto the kit's half and full adder cells as ripple chains, which left
# the tracking filter 6 ns over at the slow corner. ABC maps them faster, so we drop the map.
export ADDER_MAP_FILE =

# Slow and fast corners
# The kit has no Liberty at 1.71 V or 125 C. We take ss at 1.60 V and 100 C, whose lower supply
# outweighs the missing 25 C, and ff at 1.95 V and -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Port buffers
# Left to itself, buffer_ports picked clkdlybuf4s15_1, a delay cell that the platform's footprint
# rule then kept repair from swapping, and it added 0.7 ns to every code output. We buffer the
# inputs with buf_4 and let the registers drive the outputs, because a buffer behind a code
# register only adds a stage in front of the launch deadline.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_4

# Clock tree
# Clusters of 30 registers shorten the clk_div tree by 0.15 ns at the slow corner, which the code
# outputs need.
export CTS_CLUSTER_SIZE = 30

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Repair margins
export HOLD_SLACK_MARGIN      = 0.10
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

export OR_SEED ?= 1
