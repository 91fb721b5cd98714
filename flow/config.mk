# jormash_dig on sky130hd: the stock ORFS flow's design configuration, read by flow/run.sh
# (make -C $FLOW_HOME DESIGN_CONFIG=<this file>). JORMASH_ROOT is the project's root.
export DESIGN_NAME     = jormash_dig
export DESIGN_NICKNAME = jormash_dig
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(JORMASH_ROOT)/rtl/combiner.sv \
                       $(JORMASH_ROOT)/rtl/sinc3_dec64.sv \
                       $(JORMASH_ROOT)/rtl/jormash_dig.sv
export SDC_FILE      = $(JORMASH_ROOT)/flow/constraint.sdc

# The flow repairs both corners at once: slow at 1.60 V, 100 C (the kit's slowest Liberty near
# the macro's 1.62 V, 125 C corner; the kit has no 125 C view) and fast at 1.95 V, -40 C.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims 0.2 ns past zero (the SDC's derate and hold uncertainty included), so that
# timing read afresh from the final database and its extraction, one corner at a time, still
# finds positive hold slack.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0

# About 160 registers and 700 gates: a small square core, loosely placed for routing.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Nothing here needs the flow's optional extras.
export SKIP_GATE_CLONING    = 1
export SKIP_LAST_GASP       = 1
export REMOVE_ABC_BUFFERS   = 1
export EQUIVALENCE_CHECK    = 0
