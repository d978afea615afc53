# ============================================================================
# config.mk: flow settings of the block bridge
# ============================================================================
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = bridge
export DESIGN_NICKNAME = bridge
export PLATFORM        = sky130ds
export PLATFORM_DIR    = $(abspath $(BLOCK_DIR)/../build/platform)

# ----------------------------------------------------------------------------
# Netlist and constraints
# ----------------------------------------------------------------------------
# The netlist is structural, so synthesis is not run.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/bridge.v
export SDC_FILE            = $(BLOCK_DIR)/bridge.sdc

# ----------------------------------------------------------------------------
# Library cells of the flow
# ----------------------------------------------------------------------------
export PLACE_SITE          = unitds
export TAP_CELL_NAME       = sky130_ds_sc_7t__tap_1
export TAPCELL_TCL         = $(BLOCK_DIR)/tapcell.tcl
export FILL_CELLS          = sky130_ds_sc_7t__fill_8 sky130_ds_sc_7t__fill_4 \
                             sky130_ds_sc_7t__fill_2 sky130_ds_sc_7t__fill_1
export TIEHI_CELL_AND_PORT = sky130_ds_sc_7t__tie_1 HI
export TIELO_CELL_AND_PORT = sky130_ds_sc_7t__tie_1 LO
export PDN_TCL             = $(BLOCK_DIR)/pdn.tcl

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 15
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# The stock flow unbuffers, resizes and buffers ports and repairs timing
# after CTS, which would change the cells of the netlist. Every instance is
# kept as written, and the clock tree adds the only logic cells.
export PRE_FLOORPLAN_TCL       = $(BLOCK_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS       = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
export PRE_CTS_TCL  = $(BLOCK_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/post_cts.tcl

# The stock arguments and the tree's buffers, without dummy loads: TritonCTS
# takes those from any cell (an inverter here), and only buffers may join
# the tree in the block's netlist check.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list "$(CTS_BUF_LIST)"

# ----------------------------------------------------------------------------
# Repeatable runs
# ----------------------------------------------------------------------------
export OR_SEED = 42
