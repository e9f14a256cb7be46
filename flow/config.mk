FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = burst_sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/burst_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang

# The half adders of the adder map sit in the decode paths and cost over 1 ns at the slow
# corner, so the counters are left to ABC.
export ADDER_MAP_FILE :=

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# PORT BUFFERS
# Left to itself, buffer_ports picks a delay cell (clkdlybuf4s15_1), which adds 0.5 ns to
# every output at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# TIMING REPAIR
# The tree is built without repair, and post_cts.tcl repairs against port budgets that
# count from the built tree.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
