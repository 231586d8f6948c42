export PROCESS = 130
XL_ROOT := $(abspath $(PLATFORM_DIR)/../..)

# template numbers and the row cells come from the exlatt package, so none is restated here
XL_TEMPLATE := $(shell cd $(XL_ROOT) && python3 -c 'from exlatt import template as t; from exlatt.cells import CELLS; \
  print(*(f"XL_{name}={getattr(t, name)}" for name in ("SITE_NAME", "TRACK", "H_TRACK_OFFSET", "LI_TRACK_OFFSET", \
  "LI_TRACK_PITCH", "M1_V_TRACK_OFFSET", "M1_V_TRACK_PITCH", "RAIL_WIDTH", "TAP_REACH", "TAP_SPACING")), \
  "XL_ROW_CELLS=" + ",".join(name for name, spec in CELLS.items() if spec.row))')
ifeq ($(filter XL_TAP_SPACING=%,$(XL_TEMPLATE)),)
  $(error cannot read the template numbers from exlatt in $(XL_ROOT))
endif
$(foreach pair,$(XL_TEMPLATE),$(eval export $(pair)))
comma := ,
XL_ROW_CELLS := $(subst $(comma), ,$(XL_ROW_CELLS))

# views of the library; the technology LEF is the kit's own
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(XL_ROOT)/lef/xl12_site.lef
export ADDITIONAL_LEFS += $(foreach cell,$(XL_ROW_CELLS),$(XL_ROOT)/lef/$(cell).lef)
export LIB_FILES ?= $(XL_ROOT)/lib/xl12_tt_025C_1v80.lib
export GDS_FILES = $(foreach cell,$(XL_ROW_CELLS),$(XL_ROOT)/build/gds/$(cell).gds)

# the metal stack is sky130hd's, so its layer map and KLayout set-up serve as they lie
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt

# floorplan
export PLACE_SITE = $(XL_SITE_NAME)
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = xl_tap
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS ?= xl_fill
# the pull-up gives a weak 1 only, so the repair steps must never take it for a tie
export DONT_USE_CELLS ?= xl_tap xl_pload_1

# buffers, ties and the clock tree's buffer for the flow's own steps
export MIN_BUF_CELL_AND_PORTS = xl_buf_4 A X
export TIEHI_CELL_AND_PORT = xl_tiehi HI
export TIELO_CELL_AND_PORT = xl_tielo LO
export CTS_BUF_LIST ?= xl_clkbuf_2

# place and route
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5

# the library has no antenna diode
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
