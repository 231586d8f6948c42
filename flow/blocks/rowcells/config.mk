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

# every instance and net is placed and routed as written
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1

# steps that start the resizer, which refuses a library without a buffer cell
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $(BLOCK_DIR)/no_resizer.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/no_resizer.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
