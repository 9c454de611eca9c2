ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set)
endif

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = otp_seq
export DESIGN_NICKNAME = otp_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/otp_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/otp_seq.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# The flow unsets SDC_FILE before the post-CTS hook, which reads the SDC again.
export SEQ_SDC_FILE = $(FLOW_DIR)/otp_seq.sdc

# RUN
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES ?= 2
export OR_SEED = 17

# CORNERS
export CORNERS = slow fast
# The kit's own libraries, which are newer than the platform's copies.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# OUTPUT DECODE
# The hand-placed decode cells may be sized and buffered but never removed, cloned or
# rewired, so the flow keeps its buffer removal, gate cloning and pin swapping off. The
# timing-driven placer starts with remove_buffers, so placement is not timing-driven.
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0
export SKIP_BUFFER_REMOVAL = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1

# CLOCK TREE
# The cells' Liberty limits fanout to 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2

# LEAKAGE
# Standby current at ff_hot is mostly the sequencer's leakage. The ports connect inside
# the macro, so they get no buffers, and synthesis maps for area, which leaves out the
# large drivers that its speed script puts on the step bits.
export DONT_BUFFER_PORTS = 1
export ABC_AREA = 1

# Port budgets count from the built tree, so timing is repaired once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# READ and PGM gate the clock ahead of the budgets' reference pin, and report_checks
# from them does not end.
export SKIP_REPORT_METRICS = 1

# FILL
# Decap cells are left out, so the routed block holds no devices beyond its logic.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# NETLIST
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
