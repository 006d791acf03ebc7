# uvtrackshrink: the two entry points (see README).
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all deps library retarget test block robust unmet release clean

# everything the reports come from: the library and the domino robustness sweeps
all: library robust

deps:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

# build and verify the whole library (one progress line per cell, summary table, reports/cells.md)
library: deps
	$(PYTHON) -m uvt.flow --jobs $(JOBS)

# rebuild library_238.yaml's retarget list on the 2.38 um template (library/uvt238/retarget/), then
# build and sign off those cells (one line per cell) and write reports/retarget.md
retarget: deps
	$(PYTHON) -m uvt.retarget library --jobs $(JOBS)

# the landing gate: the test suite in parallel, then the cell x check table, the damaged copies
# and the checks that caught them, 'N passed, M failed' last
test: deps
	$(PYTHON) -m uvt.gate --jobs $(JOBS)

# a routed block with every cell (OpenROAD, merged GDS, both DRC decks, LVS, reports/block.md)
block: deps
	$(PYTHON) -m uvt.block --threads $(JOBS)

# domino robustness sweeps: layout variants, delay, UNG, energy at tt/ss/ffhot (reports/robust*)
robust: deps
	$(PYTHON) -m uvt.robust --jobs $(JOBS)

# reports/unmet.md from uvt/unmet.yaml (the one list of figures not yet met)
unmet: deps
	$(PYTHON) -m uvt.unmet --write

# tag a release: refused while the unmet list holds a row (make release VERSION=x.y)
release: deps
	$(PYTHON) -m uvt.unmet --release
	@test -n "$(VERSION)" || { echo "make release: give VERSION=x.y"; exit 1; }
	git tag -a "v$(VERSION)" -m "uvtrackshrink $(VERSION)"

clean:
	rm -rf build
