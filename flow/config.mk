# ==============================================================================
# config.mk  ctrl through the stock OpenROAD flow on sky130hd
# ==============================================================================
# Paths are absolute, because the flow runs from its own folder.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

# The netlist is the one the analog benches simulate, synthesised by
# rtl/synth.ys, so the flow places and routes exactly those cells.
export SYNTH_NETLIST_FILES = $(WORK_HOME)/ctrl.v
export SDC_FILE            = $(FLOW_DIR)ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The core is held at 50 um square so that the power grid's met4 and met5
# straps (27 um pitch) land on it; the logic alone would fit in 25 um.
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5 5 55 55
export PLACE_DENSITY  = 0.40

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# CTS builds its tree without delay buffers or dummy loads, and the hook
# takes the tree's buffers out again (flow/unbuffer_clock.tcl).
export CTS_ARGS     = -no_insertion_delay -dont_use_dummy_load
export POST_CTS_TCL = $(FLOW_DIR)unbuffer_clock.tcl
