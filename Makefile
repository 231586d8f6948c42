PYTHON ?= python3
CELLS := xl_switch4 xl_inv_1 xl_tap

.PHONY: all layout views signoff test pytest refresh clean

all: signoff

layout:
	$(PYTHON) -m exlatt.build $(CELLS)

# committed views are copies of the built ones; signoff's rebuilt check compares them
refresh: layout
	cp build/lef/*.lef lef/

signoff: layout
	signoff run signoff/exlatt.toml

pytest:
	$(PYTHON) -m pytest -q

test: signoff pytest

clean:
	rm -rf build
