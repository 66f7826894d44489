# Alkrest control logic in the stock flow

ALKREST_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
ALKREST_HOOKS = $(WORK_HOME)/hooks
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export PLATFORM = sky130hd
export DESIGN_NAME = alkrest_ctrl
export DESIGN_NICKNAME = alkrest
export VERILOG_FILES = $(ALKREST_ROOT)/rtl/alkrest_ctrl.sv
export SDC_FILE = $(ALKREST_ROOT)/flow/alkrest_ctrl.sdc
export ALKREST_SDC = $(SDC_FILE)

# Start from the netlist that the transistor benches simulate
export SYNTH_NETLIST_FILES = $(ALKREST_ROOT)/build/logic/alkrest_ctrl.v

# Corners
export CORNERS = slow fast
# flow/flow.sh names the two Liberty views, for the simulated netlist too.
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__$(ALKREST_SLOW).lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__$(ALKREST_FAST).lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Ports
# The column drivers sit at the ports, and the benches simulate no port buffers.
export DONT_BUFFER_PORTS = 1

# Clock tree
# The tree builder starts at CLK alone, which pre_cts then skips, so that
# it takes no gated clock for a root of its own either.
export CTS_ARGS = -clk_nets clk -repair_clock_nets

# Timing repair
# The repair after the tree step runs in post_cts, against the constraints
# read again.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0
export SKIP_CTS_REPAIR_TIMING = 1

# Step hooks, written by flow/flow.sh
export POST_SYNTH_TCL = $(ALKREST_HOOKS)/post_synth.tcl
export PRE_PDN_TCL = $(ALKREST_HOOKS)/pre_pdn.tcl
export POST_PDN_TCL = $(ALKREST_HOOKS)/post_pdn.tcl
export PRE_DETAIL_PLACE_TCL = $(ALKREST_HOOKS)/pad_tie_cells.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ALKREST_HOOKS)/pad_tie_cells.tcl
export PRE_CTS_TCL = $(ALKREST_HOOKS)/pre_cts.tcl
export POST_CTS_TCL = $(ALKREST_HOOKS)/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ALKREST_HOOKS)/pad_tie_cells.tcl
export POST_FINAL_REPORT_TCL = $(ALKREST_HOOKS)/post_final_report.tcl
