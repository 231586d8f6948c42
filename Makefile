PYTHON ?= python3
CELLS := xl_switch4 xl_inv_1 xl_tap xl_fill

.PHONY: all layout extract liberty views signoff test pytest refresh clean

all: signoff

layout:
	$(PYTHON) -m exlatt.build $(CELLS)

# the characteriser reads the netlists that signoff extracts, as signoff's own simulations do
extract: layout
	signoff extract signoff/exlatt.toml $(CELLS)

liberty: extract
	$(PYTHON) -m exlatt.characterize

views: liberty

# committed views are copies of the built ones; signoff's rebuilt check compares them
refresh: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/

signoff: views
	signoff run signoff/exlatt.toml

pytest:
	$(PYTHON) -m pytest -q

test: signoff pytest

clean:
	rm -rf build
