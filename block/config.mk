# icsv_block flow settings

export DESIGN_NAME = icsv_block
export PLATFORM = icsv

# Find every file from this one, so that the flow may run from any folder
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PLATFORM_DIR = $(abspath $(BLOCK_DIR)/../build/platform/icsv)
export VERILOG_FILES = $(BLOCK_DIR)/icsv_block.v
export SDC_FILE = $(BLOCK_DIR)/icsv_block.sdc

# Size the core and spread the cells
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Fix the flow's seed
export OR_SEED = 1
