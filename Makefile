# rhbd_sram16x16. `make sim`: a short run of the macro at the typical corner. `make test`: what CI runs.
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
GENERATED = spice/array.sp spice/array_crit.sp spice/cell12t_drawn.sp spice/sram16x16.sp \
            spice/column16.sp benches/strikemc.sp benches/read.sp \
            benches/standby.sp benches/wrmm.sp \
            spice/rowdec.sp benches/decctrl.sp benches/sa.sp benches/sedelay.sp \
            benches/tilestrike.sp benches/assistv.sp benches/wrua.sp \
            spice/sram16x16_split.sp benches/supply_cells.inc benches/sim_cells.inc

.PHONY: all levels benches generated check-generated pytest sim signoff test layout

all: generated

levels:
	$(PYTHON) scripts/gen_levels.py
	$(PYTHON) scripts/gen_rowdec.py
	$(PYTHON) scripts/gen_supply.py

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

# one word written and read back through the whole macro at tt (benches/sim.sp): its read access
# and supply current, in a few minutes on one core; its figures printed plainly at the end
# (scripts/sim_report.py, which fails when a figure is missing)
SIM_CORNER = tt_1v20_27c
sim: generated layout
	signoff sim signoff/sram.toml sim --corner $(SIM_CORNER) --out build/sim
	@$(PYTHON) scripts/sim_report.py build/sim/spec/sim/$(SIM_CORNER)/run.log $(SIM_CORNER)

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
        scripts/plot_access.py scripts/plot_wellbias.py scripts/plot_recovery.py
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

# The checkerboard on the full array (runs/full.toml), outside CI: benches/checkerboard.sp on
# spice/array.sp, all 256 positions storing (the 168 outside the drawn tiles schematic cells with
# the drawn node wire), every output bit and cell judged; 39-41 min a corner on one core (2026-12-25). CI's
# checkerboard row runs the same deck on the specification's array model, spice/array_crit.sp.
# `make checkerboard-full CORNER=ss_1v08_125c`; the run is recorded in
# runs/checkerboard_full/CORNER.md with its command, dates, exit status, commit, signoff's output
# and table.
CORNER ?= tt_1v20_27c
FULL_DECK = build/checkerboard_full/checkerboard_full.sp
.PHONY: checkerboard-full
$(FULL_DECK): benches/checkerboard.sp scripts/gen_levels.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/gen_levels.py --checkerboard-full benches/checkerboard.sp $@

checkerboard-full: $(FULL_DECK) layout
	@mkdir -p runs/checkerboard_full; o=build/checkerboard_full/$(CORNER); \
	r=runs/checkerboard_full/$(CORNER).md; \
	cmd="signoff sim runs/full.toml checkerboard_full --corner $(CORNER) --out $$o"; \
	start=$$(date -u '+%Y-%m-%d %H:%M'); echo "+ $$cmd"; rc=0; \
	$$cmd > $$o.log 2>&1 || rc=$$?; \
	{ echo "# checkerboard on the full array (all 256 cells) at $(CORNER)"; echo; \
	  echo "Command: \`make checkerboard-full CORNER=$(CORNER)\`, which runs \`$$cmd\` on $(FULL_DECK) (written by scripts/gen_levels.py --checkerboard-full from benches/checkerboard.sp)  "; \
	  echo "Started $$start UTC, finished $$(date -u '+%Y-%m-%d %H:%M') UTC; exit status $$rc (1: a row missed, 2: no run); commit $$(git rev-parse --short HEAD)$$(git status --porcelain -- spice benches layout signoff runs/full.toml scripts/gen_levels.py | grep -q . && echo ', circuits changed since')."; \
	  echo; echo "## signoff's output"; echo; echo '```'; cat $$o.log; echo '```'; \
	  echo; echo "## signoff's table"; echo; cat $$o/spec/table.md 2>/dev/null || echo "(none)"; } > $$r; \
	echo "wrote $$r"; cat $$o.log; [ $$rc -eq 0 ]

# strikemc: one drawn tile, each cell struck once after a real write (70 fC on QN/Q, S0, S1 and
# 50 fC on S0 and S1 together, both stored values); flipped 0 or 1 a sample
sweep-strikemc: layout
	$(call sweep,strikemc,$(STRIKEMC_CORNERS),signoff/sram.toml,unwritten|flipped|cells_struck|excursion_mv)

# qcrit: the critical-charge bisection of every node over mismatch samples (runs/sweeps.toml
# samples the qcrit rows)
sweep-qcrit:
	$(call sweep,qcrit,$(QCRIT_CORNERS),runs/sweeps.toml,[a-z0-9]+_(fc|bracketed|steps|flips_state[01]|end_flipped_state[01]))

# The transistor macro driven by the March C- controller through ngspice's d_cosim (Icarus), at
# tt: M0 w0 over the 16 words, then M1 r0,w1 on COSIM_WORDS words (outside CI; one core, about
# 53 s a cycle, 19 + 2 x COSIM_WORDS cycles: 24 min for the default 4 words, 2026-12-24). The check and its record go to
# runs/cosim/tt_1v20_27c-W$(COSIM_WORDS).md; a failed check or run fails the target.
COSIM_WORDS ?= 4
COSIM_DIR = build/cosim/words$(COSIM_WORDS)
COSIM_SRC = cosim/gen_deck.py cosim/cosim_top.sv rtl spice scripts/gen_levels.py
.PHONY: cosim
$(COSIM_DIR)/cosim.dat: cosim/gen_deck.py cosim/cosim_top.sv rtl/march_cminus.sv \
                        spice/*.sp scripts/gen_levels.py
	@mkdir -p $(COSIM_DIR); rm -f $@
	iverilog -g2012 -s cosim_top -o $(COSIM_DIR)/march.vvp cosim/cosim_top.sv rtl/march_cminus.sv
	$(PYTHON) cosim/gen_deck.py $(COSIM_DIR) $(COSIM_WORDS)
	@echo "+ ngspice -b cosim.sp (in $(COSIM_DIR))"; start=$$(date -u '+%Y-%m-%d %H:%M:%S'); \
	  rc=0; cd $(COSIM_DIR) && SPICE_USERINIT_DIR=$(CURDIR)/$(COSIM_DIR) ngspice -b cosim.sp \
	  > ngspice.log 2>&1 || rc=$$?; \
	  echo "$$start $$(date -u '+%Y-%m-%d %H:%M:%S') $$rc" > times.txt; \
	  [ $$rc -eq 0 ] || { tail -20 ngspice.log; echo "ngspice failed ($$rc)"; exit 1; }

cosim: $(COSIM_DIR)/cosim.dat
	@mkdir -p runs/cosim; \
	r=runs/cosim/tt_1v20_27c-W$(COSIM_WORDS).md; rc=0; \
	$(PYTHON) cosim/check_cosim.py $(COSIM_DIR) > $(COSIM_DIR)/check.txt 2>&1 || rc=$$?; \
	set -- $$(cat $(COSIM_DIR)/times.txt); \
	{ echo "# co-simulation: sram16x16 and the March C- controller at tt_1v20_27c, $(COSIM_WORDS) words of r0,w1"; echo; \
	  echo "Command: \`make cosim COSIM_WORDS=$(COSIM_WORDS)\` (ngspice -b $(COSIM_DIR)/cosim.sp, written by cosim/gen_deck.py; the controller compiled by iverilog -g2012)  "; \
	  echo "ngspice started $$1 $$2 UTC, finished $$3 $$4 UTC, exit status $$5; checked $$(date -u '+%Y-%m-%d %H:%M') UTC, checker exit status $$rc (0: every check met); commit $$(git rev-parse --short HEAD); the simulated sources (cosim/gen_deck.py, cosim/cosim_top.sv, rtl, spice, scripts/gen_levels.py) as of commit $$(git log -1 --format=%h -- $(COSIM_SRC))$$(git status --porcelain -- $(COSIM_SRC) | grep -q . && echo ', changed since')."; \
	  echo; echo "Checked (cosim/check_cosim.py): the operations at the macro's pins (A, WE, D sampled 9 ns after each clock edge) are M0 w0 over the 16 words and then M1 r0,w1 in order; CLK rises within 0.5 ns of each planned edge; every read's Q at the end of its own cycle (19 ns after its edge), just before the controller's compare edge, equals the word last written there, the cells' start word 16'hFFFF before any write (a bit between 40 % and 60 % of VDD counts as unknown, and wrong); the controller's fail stays 0 and busy 1 at every 0.1 ns point from the first operation's edge to the end. Not checked: that each read fired (Q is held from the read before, and M1's r0 reads all return 16'h0000 after the first; the first read's 16'h0000 follows the 16'hFFFF of the idle reads of word 0 before the start), and the cells' states at the end."; \
	  echo; echo '```'; cat $(COSIM_DIR)/check.txt; echo '```'; \
	  echo; echo "ngspice's figures:"; echo; echo '```'; grep -E '^(t_last_ns|i_vdda_ua|i_vdd_ua) = ' $(COSIM_DIR)/ngspice.log; echo '```'; } > $$r; \
	echo "wrote $$r"; cat $(COSIM_DIR)/check.txt; exit $$rc

# The whole March C- run against a fault-free memory with the transistor macro's pin timing, Q
# 10.5, 13.4 (the tt co-simulation), 18.5 (the flow's budget) and 19.5 ns after the read's edge
# (cosim/pin_timing_tb.sv; Icarus, seconds); fails unless every run ends done with fail low
.PHONY: cosim-timing
cosim-timing:
	@mkdir -p build/cosim; for t in 10.5 13.4 18.5 19.5; do \
	  iverilog -g2012 -s pin_timing_tb -P pin_timing_tb.T_Q=$$t -o build/cosim/pin_timing.vvp \
	    cosim/pin_timing_tb.sv rtl/march_cminus.sv || exit 1; \
	  out=$$(vvp -n build/cosim/pin_timing.vvp | grep -v '\$$finish') || exit 1; echo "$$out"; \
	  echo "$$out" | grep -q 'done = 1, fail = 0,' || { echo "cosim-timing: T_Q = $$t ns failed"; exit 1; }; done
