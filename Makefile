# ============================================================================
# Makefile: builds every view of sky130_ds_sc_7t and signs it off
# ============================================================================
PYTHON  ?= .venv/bin/python
PREFIX  := sky130_ds_sc_7t
CELLS   := $(shell $(PYTHON) -c "from dimple_sync.cells import CELLS; print(' '.join(CELLS))")
KIT     := $(foreach drive,1 2 4,sky130_fd_sc_hd__inv_$(drive) sky130_fd_sc_hd__buf_$(drive) sky130_fd_sc_hd__maj3_$(drive) sky130_fd_sc_hd__and2_$(drive))
JOBS    ?= $(shell nproc)
NETLIST := $(CELLS:%=build/netlist/%.spice)
MAG     := $(CELLS:%=build/mag/%.mag)
SITE    := build/lef/$(PREFIX).site.lef

.PHONY: all netlists layouts views lef extract models lib test signoff check clean

all: models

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
# Extraction, Liberty and Verilog
# ----------------------------------------------------------------------------
# the kit's cells are extracted too, for the benches that compare with them
extract: build/extract.stamp

build/extract.stamp: build/views.stamp
	signoff extract signoff/library.toml
	signoff extract signoff/library.toml $(KIT)
	touch $@

models: build/models.stamp

build/models.stamp: build/extract.stamp dimple_sync/characterise/*.py dimple_sync/verilog.py
	$(PYTHON) -m dimple_sync characterise -j $(JOBS) --lib build/lib
	$(PYTHON) -m dimple_sync verilog --liberty build/lib/$(PREFIX)__tt_025C_1v80.lib --out build/verilog
	touch $@

# committed copies, compared by signoff's rebuilt check
lib: models
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: models
	$(PYTHON) -m pytest -q

signoff: models
	signoff run signoff/library.toml

check:
	tools/stage.sh views $(MAKE) views
	tools/stage.sh extraction $(MAKE) extract
	tools/stage.sh characterisation $(MAKE) models
	tools/stage.sh tests $(PYTHON) -m pytest -q
	tools/stage.sh area $(PYTHON) -m dimple_sync area
	tools/stage.sh signoff signoff run signoff/library.toml

clean:
	rm -rf build
