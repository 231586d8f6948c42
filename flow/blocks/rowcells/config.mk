export DESIGN_NAME = rowcells
export PLATFORM = xl12
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PLATFORM_DIR = $(abspath $(BLOCK_DIR)/../../platform)

# the netlist is structural, so synthesis is skipped
export VERILOG_FILES = $(BLOCK_DIR)/rowcells.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/rowcells.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export CORE_MARGIN = 8

# every instance and net is placed and routed as written, through the flow's own repair steps and clock tree
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/clock_sinks.tcl
