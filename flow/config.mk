# Jarcap sequencer on sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JARCAP_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = jarcap_seq
export DESIGN_NICKNAME = jarcap_seq
export PLATFORM = sky130hd
export WORK_HOME = $(JARCAP_ROOT)/build/flow
export NUM_CORES ?= 2

# Take the project's own synthesis, so instance names match the kept list
export SYNTH_NETLIST_FILES = $(JARCAP_ROOT)/build/seq/jarcap_seq.v
export JARCAP_KEPT_CELLS = $(JARCAP_ROOT)/build/seq/jarcap_seq.kept
export SDC_FILE = $(FLOW_CONFIG_DIR)/jarcap_seq.sdc

# Hooks
# The kept cells become dont_touch before the floorplan step, which removes
# buffers. CLK gets no clock tree, because it also drives the kept amp_gate.
export POST_SYNTH_TCL = $(FLOW_CONFIG_DIR)/keep_cells.tcl
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/skip_tree.tcl

# Keep the resizer from using delay cells as port or repair buffers
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*

# Time and repair at the slow and fast corners
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
