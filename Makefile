PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(shell $(PYTHON) -c "from sugartile.catalogue import CELLS; print(' '.join(CELLS))")
SCHEMATIC_ONLY := $(shell $(PYTHON) -c "from sugartile.catalogue import SCHEMATIC_ONLY; print(' '.join(SCHEMATIC_ONLY))")
SOURCES := $(wildcard sugartile/*.py sugartile/primitives/*.py sugartile/neuron/* sugartile/bias/*) scripts/tile.py
SPICE := $(CELLS:%=build/spice/%.spice) $(SCHEMATIC_ONLY:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LVS_VIEWS := $(CELLS:%=build/lvs/%.cdl)
LVS_JOBS ?= 2
RINGED := $(shell $(PYTHON) -c "from sugartile.catalogue import RINGED; print(' '.join(sorted(RINGED)))")

.PHONY: all views signoff check test layout-checks klayout-lvs handvalues picture clean
.DELETE_ON_ERROR:
# Make would delete the tie records as intermediate files once the LVS views are written.
.SECONDARY: $(CELLS:%=build/gds/%.ties.json)
all: signoff

views: $(SPICE) $(GDS) $(LVS_VIEWS)

build/spice/%.spice: $(SOURCES)
	$(PYTHON) -m sugartile netlist $* $@

# The kit's PCell library writes preprocessed modules under fixed names in TMPDIR, so every
# KLayout run gets a folder of its own to let the cells tile in parallel.
build/gds/%.gds build/gds/%.ties.json: $(SOURCES)
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -zz -r scripts/tile.py -rd cell=$* -rd out=build/gds/$*.gds

# The tiler writes each tie's record beside the GDS, and the LVS view takes the tie sizes from it.
build/lvs/%.cdl: build/gds/%.ties.json $(SOURCES)
	$(PYTHON) -m sugartile lvs-view $* $< $@

# The kit's KLayout LVS deck on every drawn cell, one run folder each, one line per cell.
klayout-lvs: $(GDS) $(LVS_VIEWS)
	@rm -rf build/klayout_lvs
	$(PYTHON) -m sugartile klayout-lvs --jobs $(LVS_JOBS) $(CELLS)

.PHONY: sizing
sizing: build/sizing/lif.json

build/sizing/lif.json: $(SOURCES) $(wildcard sugartile/sizing/*.py) signoff/lif.limits.toml
	$(PYTHON) -m sugartile.sizing lif --out $@

signoff: views
	signoff run signoff/lif.toml

# The ring check prints one margin line per ringed cell.
layout-checks: views
	@echo "== guard rings"
	@$(PYTHON) -m sugartile.checks ring $(RINGED:%=build/gds/%.gds)

test:
	$(PYTHON) -m pytest -q tests

# The kick and stored energy of the extracted neuron against their hand values, after sign-off.
handvalues: sizing signoff
	$(PYTHON) -m sugartile.handvalues

check: test sizing layout-checks klayout-lvs signoff handvalues

# The pictures draw the stored shapes and need no PCell library, so KLayout starts without the kit's macros.
picture: build/gds/lif.gds
	env -u KLAYOUT_PATH $(KLAYOUT) -zz -r scripts/layout_picture.py -rd gds=$< -rd out=doc/lif_layout.png -rd devices=doc/lif_devices.png

clean:
	rm -rf build spec
