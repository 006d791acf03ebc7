# uvtrackshrink: the two entry points (see README).
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: deps library test block clean

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# build and verify the whole library (one progress line per cell, summary table, reports/cells.md)
library: deps
	$(PYTHON) -m uvt.flow --jobs $(JOBS)

# the test suite (sign-off of every cell, damaged copies, input checks), parallel per test
test: deps
	$(PYTHON) -m pytest -q -n $(JOBS) tests

# a routed block with every cell (OpenROAD, merged GDS, both DRC decks, LVS, reports/block.md)
block: deps
	$(PYTHON) -m uvt.block --threads $(JOBS)

clean:
	rm -rf build
