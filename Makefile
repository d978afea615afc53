# ============================================================================
# Makefile: builds every view of sky130_ds_sc_7t and signs it off
# ============================================================================
VENV    := .venv/bin/python
PYTHON  ?= $(VENV)
PREFIX  := sky130_ds_sc_7t
# the cell list needs only the standard library, so a fresh clone has it too
CELLS   := $(shell python3 -c "from dimple_sync.cells import CELLS; print(' '.join(CELLS))")
KIT     := $(foreach drive,1 2 4,sky130_fd_sc_hd__inv_$(drive) sky130_fd_sc_hd__buf_$(drive) sky130_fd_sc_hd__maj3_$(drive) sky130_fd_sc_hd__and2_$(drive)) \
           $(foreach drive,1 2 4,sky130_fd_sc_hd__dfrtp_$(drive))
JOBS    ?= $(shell nproc)
NETLIST := $(CELLS:%=build/netlist/%.spice)
MAG     := $(CELLS:%=build/mag/%.mag)
SITE    := build/lef/$(PREFIX).site.lef
FLOW    := build/block/flow
RESULTS := $(FLOW)/results/sky130ds/bridge/base
BLOCK_CORES ?= $(shell echo $$(( ($(JOBS) + 1) / 2 )))

.PHONY: all netlists layouts views lef extract models lib platform block block-report test signoff check clean

all: models block

# ----------------------------------------------------------------------------
# Python environment, made on first use unless PYTHON names another
# ----------------------------------------------------------------------------
$(VENV):
	python3 -m venv .venv
	$(VENV) -m pip install -q --disable-pip-version-check -e ".[test]"

# ----------------------------------------------------------------------------
# Netlists, layouts, GDS and LEF
# ----------------------------------------------------------------------------
netlists: $(NETLIST)

build/netlist/%.spice: schematics/%.sch | $(filter $(VENV),$(PYTHON))
	$(PYTHON) -m dimple_sync netlist $*

layouts: $(MAG)

build/mag/%.mag: build/netlist/%.spice dimple_sync/*.py
	$(PYTHON) -m dimple_sync layout $*

views: build/views.stamp $(SITE)

build/views.stamp: $(MAG)
	$(PYTHON) -m dimple_sync views
	touch $@

$(SITE): dimple_sync/magic.py dimple_sync/template.py | $(filter $(VENV),$(PYTHON))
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
# Routed block
# ----------------------------------------------------------------------------
# The platform takes the committed Liberty, so the block can run beside the
# characterisation; signoff's rebuilt check holds lib/ to the fresh build.
platform: build/platform/config.mk

build/platform/config.mk: build/views.stamp $(SITE) block/platform/* lib/*.lib dimple_sync/block.py
	$(PYTHON) -m dimple_sync platform

block: build/block/6_final.odb

build/block/6_final.odb: build/platform/config.mk block/*.v block/*.sdc block/*.tcl block/config.mk
	$(PYTHON) -m dimple_sync block-cells block/bridge.v
	rm -rf $(FLOW)
	mkdir -p $(FLOW)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW) NUM_CORES=$(BLOCK_CORES) > $(FLOW)/flow.log 2>&1 \
		|| { tail -40 $(FLOW)/flow.log; exit 1; }
	cp $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds build/block/
	$(PYTHON) -m dimple_sync block-cells block/bridge.v --odb $@

# doc/block.rst, written on request and committed
block-report: block models
	$(PYTHON) -m dimple_sync block-report --made-by "$(MADE_BY)"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: models block
	$(PYTHON) -m pytest -q

signoff: models block
	signoff run signoff/library.toml

check:
	tools/stage.sh views $(MAKE) views
	tools/stage.sh extraction $(MAKE) extract
	tools/stage.sh platform $(MAKE) platform
	tools/stage.sh characterisation $(MAKE) models & models=$$!; \
	tools/stage.sh block $(MAKE) block & block=$$!; \
	wait $$models; models_status=$$?; wait $$block; block_status=$$?; \
	test $$models_status -eq 0 && test $$block_status -eq 0
	tools/stage.sh tests $(PYTHON) -m pytest -q
	tools/stage.sh area $(PYTHON) -m dimple_sync area
	tools/stage.sh signoff signoff run signoff/library.toml
	@for corner in tt ss; do \
		echo "metastability bench at $$corner:"; \
		grep -E '^[a-z0-9_]+ = ' build/signoff/library/spec/metastability/$$corner/command.log || exit 1; \
	done

clean:
	rm -rf build
