# ============================================================================
# config.mk: flow platform of sky130_ds_sc_7t on sky130hd's technology
# ============================================================================
export PROCESS = 130

# ----------------------------------------------------------------------------
# Technology and library
# ----------------------------------------------------------------------------
export TECH_LEF  = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF    = $(PLATFORM_DIR)/lef/sky130_ds_sc_7t.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/sky130_ds_sc_7t__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) $(ADDITIONAL_GDS)

# the tap is placed by tapcell alone
export DONT_USE_CELLS += sky130_ds_sc_7t__tap_1

export MIN_BUF_CELL_AND_PORTS = sky130_ds_sc_7t__buf_4 A X
export ABC_DRIVER_CELL        = sky130_ds_sc_7t__buf_1
export ABC_LOAD_IN_FF         = 5

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
export CTS_BUF_LIST = sky130_ds_sc_7t__buf_1 sky130_ds_sc_7t__buf_2 sky130_ds_sc_7t__buf_4

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The site, taps, fills, ties and power grid are the block's settings.
export IO_PLACER_H    ?= met3
export IO_PLACER_V    ?= met2
export PLACE_DENSITY  ?= 0.60

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export MIN_ROUTING_LAYER     ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER     ?= met5
export FASTROUTE_TCL         ?= $(PLATFORM_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Extraction, KLayout and power
# ----------------------------------------------------------------------------
export RCX_RULES         = $(PLATFORM_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt
export FILL_CONFIG       = $(PLATFORM_DIR)/fill.json
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= met1
