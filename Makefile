# ============================================================================
# Makefile: builds every view of sky130_ds_sc_7t and signs it off
# ============================================================================
PYTHON  ?= .venv/bin/python
PREFIX  := sky130_ds_sc_7t
CELLS   := $(shell $(PYTHON) -c "from dimple_sync.cells import CELLS; print(' '.join(CELLS))")
NETLIST := $(CELLS:%=build/netlist/%.spice)
MAG     := $(CELLS:%=build/mag/%.mag)
SITE    := build/lef/$(PREFIX).site.lef

.PHONY: all netlists layouts views lef test signoff check clean

all: views

# ----------------------------------------------------------------------------
# Netlists, layouts, GDS and LEF
# ----------------------------------------------------------------------------
netlists: $(NETLIST)

build/netlist/%.spice: schematics/%.sch
	$(PYTHON) -m dimple_sync netlist $*

layouts: $(MAG)

build/mag/%.mag: build/netlist/%.spice dimple_sync/*.py
	$(PYTHON) -m dimple_sync layout $*

views: build/views.stamp $(SITE)

build/views.stamp: $(MAG)
	$(PYTHON) -m dimple_sync views
	touch $@

$(SITE): dimple_sync/magic.py dimple_sync/template.py
	mkdir -p build/lef
	$(PYTHON) -m dimple_sync site --out $@

# committed copies, compared by signoff's rebuilt check
lef: views
	cp build/lef/*.lef lef/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: views
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/library.toml

check:
	tools/stage.sh views $(MAKE) views
	tools/stage.sh tests $(PYTHON) -m pytest -q
	tools/stage.sh area $(PYTHON) -m dimple_sync area
	tools/stage.sh signoff signoff run signoff/library.toml

clean:
	rm -rf build
