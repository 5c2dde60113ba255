PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(shell $(PYTHON) -c "from sugartile.catalogue import CELLS; print(' '.join(CELLS))")
SOURCES := $(wildcard sugartile/*.py sugartile/*/*.py) scripts/tile.py
SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all views signoff check test clean
.DELETE_ON_ERROR:
all: signoff

views: $(SPICE) $(GDS)

build/spice/%.spice: $(SOURCES)
	$(PYTHON) -m sugartile netlist $* $@

# The kit's PCell library writes preprocessed modules under fixed names in TMPDIR, so every
# KLayout run gets a folder of its own to let the cells tile in parallel.
build/gds/%.gds: $(SOURCES)
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -zz -r scripts/tile.py -rd cell=$* -rd out=$@

signoff: views
	signoff run signoff/lif.toml

test:
	$(PYTHON) -m pytest -q tests

check: test signoff

clean:
	rm -rf build spec
