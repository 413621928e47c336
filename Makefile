# rhbd_sram16x16. `make sim`: the checkerboard at the typical corner. `make test`: what CI runs.
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
GENERATED = spice/array.sp spice/sram16x16.sp spice/column16.sp \
            benches/strike.sp benches/strikemc.sp benches/checkerboard.sp benches/read.sp \
            benches/standby.sp benches/wrmm.sp \
            spice/rowdec.sp benches/decctrl.sp benches/sa.sp benches/sedelay.sp \
            benches/tilestrike.sp benches/assistv.sp benches/wrua.sp \
            spice/sram16x16_split.sp benches/supplysplit.sp

.PHONY: all levels benches generated check-generated pytest sim signoff test layout

all: generated

levels:
	$(PYTHON) scripts/gen_levels.py
	$(PYTHON) scripts/gen_rowdec.py
	$(PYTHON) scripts/gen_supplysplit.py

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

# The datasheet's plots (docs/img/*.png), each run through signoff sim or a hand deck of a bench's
# run.sp into build/plots/; outside CI. The read and strike benches take 4-10 minutes a run:
# about 1.5 hours in all on one core (2026-12-24, beside other runs). REUSE=--reuse takes
# finished runs of the same circuits from build/plots.
PLOTS = scripts/plot_hsnm.py scripts/plot_qcrit.py scripts/plot_read.py scripts/plot_strike.py \
        scripts/plot_access.py
REUSE ?=
.PHONY: plots sweep-strikemc sweep-qcrit
plots: layout
	@for p in $(PLOTS); do echo "== $$p"; $(PYTHON) $$p $(REUSE) || exit 1; done

# Long sweeps outside CI, fixed seeds (signoff's sample numbers 1..N): each corner's run is
# recorded in runs/BENCH/CORNER-NN.md with its command, dates, exit status, commit, signoff's
# output and table, and every run's main figures (failures too: a run that printed none shows an
# empty line), beside signoff's values.csv. `make sweep-strikemc N=100`, SWEEP_J cores.
N ?= 1000
SWEEP_J ?= 2
STRIKEMC_CORNERS ?= ss_1v08_125c ff_1v32_m40c
QCRIT_CORNERS ?= ss_1v08_125c ff_1v32_m40c
define sweep
	@mkdir -p build/sweeps runs/$(1); status=0; \
	for c in $(2); do \
	  o=build/sweeps/$(1)_$$c; r=runs/$(1)/$$c-N$(N); \
	  cmd="signoff sim $(3) $(1) --corner $$c --samples $(N) -j $(SWEEP_J) --out $$o"; \
	  start=$$(date -u '+%Y-%m-%d %H:%M'); echo "+ $$cmd"; rc=0; \
	  $$cmd > $$o.log 2>&1 || rc=$$?; \
	  { echo "# $(1) at $$c, N = $(N) mismatch samples"; echo; \
	    echo "Command: \`$$cmd\`  "; \
	    echo "Started $$start UTC, finished $$(date -u '+%Y-%m-%d %H:%M') UTC; exit status $$rc (1: a row missed, 2: no run); commit $$(git rev-parse --short HEAD)$$(git status --porcelain -- spice benches layout signoff python | grep -q . && echo ', circuits changed since')."; \
	    echo; echo "## signoff's output"; echo; echo '```'; cat $$o.log; echo '```'; \
	    echo; echo "## signoff's table"; echo; cat $$o/spec/table.md 2>/dev/null || echo "(none)"; \
	    echo; echo "## every run's figures"; echo; echo '```'; \
	    for f in $$(ls -dv $$o/spec/$(1)/*/); do \
	      l=$$f/run.log; [ -f $$l ] || l=$$f/command.log; \
	      echo "$$(basename $$f): $$(grep -sE '^($(4)) *= *[-+0-9.eE]+ *$$' $$l | tr -s ' ' | tr '\n' ' ')"; \
	    done; echo '```'; } > $$r.md; \
	  cp $$o/spec/values.csv $$r.csv 2>/dev/null || echo "no values.csv" > $$r.csv; \
	  echo "wrote $$r.md"; [ $$rc -le 1 ] || status=1; \
	done; exit $$status
endef

# strikemc: one drawn tile, each cell struck once after a real write (70 fC on QN/Q, S0, S1 and
# 50 fC on S0 and S1 together, both stored values); flipped 0 or 1 a sample
sweep-strikemc: layout
	$(call sweep,strikemc,$(STRIKEMC_CORNERS),signoff/sram.toml,unwritten|flipped|cells_struck|excursion_mv)

# qcrit: the critical-charge bisection of every node over mismatch samples (runs/sweeps.toml
# samples the qcrit rows)
sweep-qcrit:
	$(call sweep,qcrit,$(QCRIT_CORNERS),runs/sweeps.toml,[a-z0-9]+_(fc|bracketed|steps|flips_state[01]|end_flipped_state[01]))
