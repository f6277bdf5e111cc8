# Sequencer on sky130hd through the stock flow

export DESIGN_NAME = okavi_seq
export DESIGN_NICKNAME = okavi_seq
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/okavi_seq.sv
export SYNTH_HDL_FRONTEND = slang
SEQ_SDC := $(FLOW_DIR)okavi_seq.sdc
export SDC_FILE = $(SEQ_SDC)

# The flow unsets SDC_FILE after synthesis, so post_cts.tcl reads the SDC under this name.
export SEQ_SDC

# Corners
SEQ_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The rows snap, so the core is given exactly: 53 sites by 9 rows with one row of margin
# above and below. It is under the platform grid's 27.2 um strap pitch, hence the own PDN.
# Eight rows held the nine-flop sequencer, but with eleven flops detailed placement failed
# at 92% utilisation after buffering (DPL-0036).
export DIE_AREA = 0 0 25.30 29.92
export CORE_AREA = 0.46 2.72 24.84 27.20
export PDN_TCL = $(FLOW_DIR)pdn.tcl
export PLACE_DENSITY = 0.95

# Cells
# The kit's clkdlybuf4s15_1 breaks licon.8a twice inside its own layout, which Magic's
# full deck finds and the flow's KLayout deck does not check.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1

# Timing repair
# The tree is built before the SDC is read again, so port budgets follow it (post_cts.tcl).
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# Clock tree
# No dummy loads: the final report's image step stops on clkload0's open output
# (GUI-0111) and then waits for ever, and nine flops need no load balancing.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Finish
# No metal density fill: the platform writes it to GDS layers that sky130 does not use
# (7/28, 9/28, 11/28). Filler cells still go into the rows, and the level that places
# the block fills its metal.
export USE_FILL = 0
export NUM_CORES = 2
