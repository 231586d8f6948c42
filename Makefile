PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CELLS := xl_switch4 xl_inv_1 xl_inv_4 xl_buf_4 xl_clkbuf_2 xl_and2_1 xl_tiehi xl_tielo xl_latq_1 xl_head_x1 xl_head_x2 xl_pload_1 xl_foot_x1 xl_tap xl_fill xl_lattice_paper xl_gate_paper xl_slice_paper \
	xl_rom16x8_b0 xl_rom16x8_b1 xl_rom16x8_b2 xl_rom16x8_b3 xl_rom16x8_b4 xl_rom16x8_b5 xl_rom16x8_b6 xl_rom16x8_b7

BLOCK := build/block
BLOCK_FLOW := $(CURDIR)/$(BLOCK)/flow
BLOCK_CONFIG := $(CURDIR)/flow/blocks/rowcells/config.mk

.PHONY: all layout extract benches liberty views block signoff test pytest refresh clean

all: signoff

layout:
	$(PYTHON) -m exlatt.build $(CELLS)
	$(PYTHON) -m exlatt.lattice.netlist --out build/cells
	$(PYTHON) -m exlatt.slice --out build
	$(PYTHON) -m exlatt.benches.gate --out build
	$(PYTHON) -m exlatt.benches.capture --out build
	$(PYTHON) -m exlatt.benches.address_setup --out build
	$(PYTHON) -m exlatt.benches.head --out build
	$(PYTHON) -m exlatt.benches.vol --out build

# the characteriser reads the netlists that signoff extracts, as signoff's own simulations do
extract: layout
	signoff extract signoff/exlatt.toml $(CELLS)

# the charge-sharing and noise testbenches pick their vectors from the extracted capacitances
benches: extract
	$(PYTHON) -m exlatt.benches.sharing --out build
	$(PYTHON) -m exlatt.benches.noise --out build

liberty: benches
	$(PYTHON) -m exlatt.characterize
	$(PYTHON) -m exlatt.characterize.balance build/lib/xl12_tt_025C_1v80.lib build/lib/xl12_ss_100C_1v60.lib

views: liberty
	$(PYTHON) -m exlatt.views.verilog
	$(PYTHON) -m exlatt.views.datasheet --lef build/lef --doc build/doc/cells

# routed block: OpenROAD-flow-scripts with the platform in flow/platform, from scratch on every call
block: layout
	@test -f "$(FLOW_HOME)/Makefile" || { echo "block: no OpenROAD-flow-scripts in FLOW_HOME ($(FLOW_HOME))"; exit 1; }
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK_FLOW)
	$(MAKE) -C $(BLOCK_FLOW) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK_CONFIG) WORK_HOME=$(BLOCK_FLOW) NUM_CORES=$$(nproc)
	cp $(BLOCK_FLOW)/results/xl12/rowcells/base/6_final.odb $(BLOCK_FLOW)/results/xl12/rowcells/base/6_final.gds $(BLOCK)/
	$(PYTHON) -m exlatt.block_marks flow/blocks/rowcells/rowcells.v $(BLOCK_FLOW)/results/xl12/rowcells/base/6_final.v

# committed views are copies of the built ones; signoff's rebuilt check compares them
refresh: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/cells/*.rst doc/cells/
	cp build/cells/*.spice cells/
	cp build/benches/*.sp benches/

signoff: views block
	signoff run signoff/exlatt.toml

pytest:
	$(PYTHON) -m pytest -q

test: signoff pytest

clean:
	rm -rf build

# kit excerpts that the view tests read, cut from the PDK's Liberty
.PHONY: fixtures
fixtures:
	$(PYTHON) -m tests.kit_fixtures --out tests/fixtures inv_1 dlxtp_1

# least switch pitch by a DRC sweep of signoff/pitch.toml; it takes minutes, so it is in neither all nor test
.PHONY: pitch
pitch:
	$(PYTHON) -m exlatt.study.pitch

# the paper's function on sky130_fd_sc_hd, for the area given with the gate
.PHONY: hd-mapping
hd-mapping:
	$(PYTHON) -m exlatt.study.hd_mapping tests/cases/paper_function.txt --out build/hd_mapping

# the VOL derivation of the pseudo-NMOS load from the worst-case lattice resistance, recorded with its commit
.PHONY: vol
vol: benches
	$(PYTHON) -m exlatt.benches.vol --derive --run $$(git rev-parse --short HEAD)

# keeper bounds by a sweep of its length on the extracted gate; minutes, so in neither all nor test
.PHONY: keeper
keeper: benches
	$(PYTHON) -m exlatt.benches.keeper --run $$(git rev-parse --short HEAD)

# synthesis of the ROM table's bits and the strap order of its array, written to exlatt/slice/TABLE.toml and
# doc/generated/TABLE_synthesis.rst; z3 takes about half a minute, so it is in neither all nor test
TABLE ?= tests/cases/rom16x8.txt
.PHONY: rom
rom:
	$(PYTHON) -m exlatt.slice.rom --table $(TABLE)
