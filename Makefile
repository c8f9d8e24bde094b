# gatespacing library

PYTHON ?= python3
SIGNOFF ?= signoff
NPROC := $(shell nproc)
CELLS := gr_inv_x1 gr_tap
STAGE := scripts/stage
export PDK := ihp-sg13g2

.PHONY: all deps cells views test pytest signoff pending pictures clean

all: cells

# Python packages of the generator and the tests
deps: build/.deps

build/.deps: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk numpy networkx klayout pytest pytest-xdist
	@touch $@

cells: build/.deps
	$(PYTHON) -m gatespacing build $(CELLS)

# Copy rebuilt views over the committed ones, to commit after a change
views: cells
	cp build/lef/*.lef lef/

test: cells
	$(STAGE) pytest 600 $(PYTHON) -m pytest -q -n $(NPROC) -p no:cacheprovider
	@status=0; $(STAGE) signoff 2100 $(SIGNOFF) run signoff/gatespacing.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: cells
	$(PYTHON) -m pytest -q -n $(NPROC) -p no:cacheprovider

signoff: cells
	$(SIGNOFF) run signoff/gatespacing.toml

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# Pictures for the documents, rendered by KLayout in batch
pictures: cells
	klayout -zz -r doc/images/render.py -rd gds=build/gds/gr_inv_x1.gds -rd png=doc/images/gr_inv_x1.png

clean:
	rm -rf build
