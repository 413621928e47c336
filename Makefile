# rhbd_sram16x16. `make sim`: the checkerboard at the typical corner. `make test`: what CI runs.
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
GENERATED = spice/array.sp spice/sram16x16.sp spice/column16.sp \
            benches/strike.sp benches/strikemc.sp benches/checkerboard.sp benches/read.sp \
            benches/standby.sp benches/wrmm.sp \
            spice/rowdec.sp benches/decctrl.sp benches/sa.sp benches/sedelay.sp \
            benches/tilestrike.sp benches/assistv.sp benches/wrua.sp

.PHONY: all levels benches generated check-generated pytest sim signoff test layout

all: generated

levels:
	$(PYTHON) scripts/gen_levels.py
	$(PYTHON) scripts/gen_rowdec.py

benches:
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_decctrl.py
	$(PYTHON) scripts/gen_sa.py
	$(PYTHON) scripts/gen_sed.py
	$(PYTHON) scripts/gen_tilestrike.py

# the drawn tile's GDS (needs a Python with the klayout module); built, never committed
KLAYOUT_PYTHON ?= $(PYTHON)
layout:
	$(KLAYOUT_PYTHON) layout/tile2x4.py build/gds/tile2x4.gds

generated: levels benches

# the committed generated files must equal what their generators write now
check-generated: generated
	git diff --exit-code -- $(GENERATED)

pytest:
	$(PYTHON) -m pytest -q tests

sim: generated layout
	signoff sim signoff/sram.toml checkerboard --corner tt_1v20_27c

# the drawn tile's own configuration (DRC, LVS, extraction, tile_strike), then the macro's
signoff: generated layout
	@t=0; signoff run signoff/tile.toml || t=1; \
	signoff run signoff/sram.toml || t=1; \
	exit $$t

# CI: unit tests, then the whole sign-off; the pending list and the time are printed either way
test:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory check-generated || status=1; \
	$(MAKE) --no-print-directory layout || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== make test took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# The March C- controller (docs/controller.md): its ORFS flow into build/flow, and the routed
# layout's picture docs/img/march_layout.png (outside CI; KLayout's batch mode)
.PHONY: march-flow march-layout
march-flow:
	flow/run.sh build/flow 2

march-layout: march-flow
	klayout -zz -rd gds=$(CURDIR)/build/flow/results/ihp-sg13g2/march_cminus/base/6_final.gds \
		-r flow/layout_png.py
