# icsv platform settings

export PROCESS = 130

# Technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/icsv.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/icsv_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/icsv_tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(PLATFORM_DIR)/gds/icsv.gds $(ADDITIONAL_GDS)
export DONT_USE_CELLS +=

# Fill with the one-site tap until icsv_fill_1 exists
export FILL_CELLS ?= icsv_tap

# Synthesis
export TIEHI_CELL_AND_PORT = icsv_conb_1 HI
export TIELO_CELL_AND_PORT = icsv_conb_1 LO
export MIN_BUF_CELL_AND_PORTS = icsv_buf_2 A X

# ABC sizes against an input driven by the weakest cell of the library, as hs does with its
# buf_1. icsv_buf_2 would assume twice that drive.
export ABC_DRIVER_CELL = icsv_inv_1
export ABC_LOAD_IN_FF = 5

# The block has no adder, latch or clock gate cell, so no map file is given
export ADDER_MAP_FILE =
export LATCH_MAP_FILE =
export CLKGATE_MAP_FILE =

# Sizing
export MATCH_CELL_FOOTPRINT = 1

# Floorplan
export PLACE_SITE = icsv_333
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = icsv_tap
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

# Placement
export PLACE_DENSITY ?= 0.50

# Routing
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# Layout and extraction
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export TEMPLATE_PGA_CFG ?= $(PLATFORM_DIR)/template_pga.cfg
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# IR drop
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1

# Leave the taps out of equivalence checks
export REMOVE_CELLS_FOR_LEC = icsv_tap
