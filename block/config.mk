export DESIGN_NAME = sip_block
export PLATFORM    = sky130hd

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SIPITCH_DIR := $(abspath $(BLOCK_DIR)/..)

export VERILOG_FILES = $(BLOCK_DIR)/sip_block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

export ADDITIONAL_LEFS = $(sort $(wildcard $(SIPITCH_DIR)/lef/sip_*.lef))
export ADDITIONAL_LIBS = $(SIPITCH_DIR)/lib/sipitch__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(sort $(wildcard $(SIPITCH_DIR)/build/gds/sip_*.gds))

# the platform's met4 and met5 grid needs a core about 29 um wide and 11 rows high
export DIE_AREA  = 0 0 45 45
export CORE_AREA = 5 5 40 40
export PLACE_DENSITY = 0.35

# ports reach the cells directly, without the flow's port buffers
export DONT_BUFFER_PORTS = 1

export OR_SEED = 1
