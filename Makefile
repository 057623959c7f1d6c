SIGNOFF ?= signoff
CONFIG := signoff/joltra.toml
PYTHON ?= python3
TABLE_RUN := build/run
DEPS := build/.python-deps

.PHONY: all twotone test tables pytest signoff pending amplitude-sweep dwell-check amplitude-plot plots clean results imd-sweep phase-sweep

all: test

$(DEPS):
	$(PYTHON) -m pip install -q numpy pytest matplotlib
	mkdir -p build && touch $@

# MAIN JOB: two tones at the typical corner, injection on and off
twotone: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 0

# TESTS: every configuration in signoff/, then the pending list whatever the verdicts
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest gds schematic
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config || status=$$?; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# DEVICE TABLES (generated into tables/)
tables: $(DEPS)
	mkdir -p $(TABLE_RUN)/tables
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(TABLE_RUN)/tables/
	cd $(TABLE_RUN)/tables && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/tables/npn_tables.sp > npn_tables.log 2>&1
	cd $(TABLE_RUN)/tables && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/tables/mos_tables.sp > mos_tables.log 2>&1
	$(PYTHON) tables/plot_tables.py $(TABLE_RUN)/tables

# REVIEW RUNS (outside CI, recorded in doc/design_review.rst)
amplitude-sweep: $(DEPS)
	review/dr4_amplitude.sh

dwell-check: $(DEPS)
	review/dr7_dwell.sh

# AMPLITUDE SWEEP PLOT (first circuit, kept in the design review)
amplitude-plot: $(DEPS)
	PYTHONPATH=. $(PYTHON) doc/plot_results.py --sweep build/review/dr4 --built 2 59.11 --off-imr3 49.10 --out doc

# LEVEL AND PHASE SWEEPS (outside CI, generated into doc/)
# A failed run leaves the others going: the reports list it as failed and stop
# only when nothing usable came out. MODEL_RUN, PHASE_REFERENCE and PHASE_PROBE
# may name earlier runs of the same benches, which are then not run again, and
# IMD_RUNS may list more than one folder of level runs.
SWEEP_OUT ?= build/sweeps
SWEEP_JOBS ?= 4
IMD_DRIVES ?= 0.00374,0.00746,0.0149,0.0236,0,0.0593,0.0939,0.118,0.149,0.187,0.236
PROBE_UA ?= 2
MODEL_RUN ?=
PHASE_REFERENCE ?=
PHASE_PROBE ?=
IMD_RUNS ?= $(SWEEP_OUT)/imd
TWOTONE_TT := $(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 0
SWEEPS := PYTHONPATH=. $(PYTHON) -m
MODEL_DIR = $(or $(MODEL_RUN),$(SWEEP_OUT)/model)
REFERENCE_DIR = $(or $(PHASE_REFERENCE),$(SWEEP_OUT)/phase/reference)
PROBE_DIR = $(or $(PHASE_PROBE),$(SWEEP_OUT)/phase/probe)

.PHONY: model-run imd-runs imd-report phase-runs phase-report depth-table trim-study

model-run: $(DEPS)
	$(if $(MODEL_RUN),,$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out $(SWEEP_OUT)/model)

imd-sweep: imd-runs
	$(MAKE) --no-print-directory imd-report

imd-runs: $(DEPS) gds
	-$(TWOTONE_TT) --at drive=$(IMD_DRIVES) --at env=1,0 -j $(SWEEP_JOBS) --out $(SWEEP_OUT)/imd

imd-report: $(DEPS) model-run
	$(SWEEPS) sweeps.imd $(IMD_RUNS) --model $(MODEL_DIR) --write doc/imd_sweep.md --plot doc/imd_sweep.png

phase-sweep: phase-runs
	$(MAKE) --no-print-directory phase-report

phase-runs: $(DEPS) gds model-run
	mkdir -p $(SWEEP_OUT)/phase
	$(if $(PHASE_REFERENCE),,$(TWOTONE_TT) --at env=1,0 -j 2 --out $(REFERENCE_DIR) &) \
	$(if $(PHASE_PROBE),,$(TWOTONE_TT) --at env=0 --at inj_ua=$(PROBE_UA) --out $(PROBE_DIR) &) wait
	$(SWEEPS) sweeps.phase plan --reference $(REFERENCE_DIR) --probe $(PROBE_DIR) --model $(MODEL_DIR) \
	  > $(SWEEP_OUT)/phase/plan
	rm -rf $(SWEEP_OUT)/phase/points && mkdir -p $(SWEEP_OUT)/phase/points
	-xargs -P $(SWEEP_JOBS) -L 1 sh -c '$(TWOTONE_TT) --at env=0 --at inj_ua=$$0 --at inj_deg=$$1 \
	  --out $(SWEEP_OUT)/phase/points/deg_$$1 > $(SWEEP_OUT)/phase/points/deg_$$1.log 2>&1' < $(SWEEP_OUT)/phase/plan

phase-report: $(DEPS) model-run
	$(SWEEPS) sweeps.phase report --reference $(REFERENCE_DIR) --probe $(PROBE_DIR) --model $(MODEL_DIR) \
	  --points $(SWEEP_OUT)/phase/points --write doc/phase_sweep.md --plot doc/phase_sweep.png

# DEPTH AND PHASE BUDGET (outside CI, generated into doc/)
# On and off two-tone runs at every corner and in the eight samples at tt,
# with the envelope path's phase at each corner and at 27 C for its drift.
DEPTH_OUT ?= $(SWEEP_OUT)/depth
# A run that misses a row still counts here; the report refuses a run that gave no figures.
depth-table: $(DEPS) gds
	-$(SIGNOFF) sim $(CONFIG) twotone --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at env=1,0 \
	  -j $(SWEEP_JOBS) --out $(DEPTH_OUT)/corners
	-$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 8 --at env=1,0 -j $(SWEEP_JOBS) --out $(DEPTH_OUT)/samples
	-$(SIGNOFF) sim $(CONFIG) envphase --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out $(DEPTH_OUT)/envphase
	-$(SIGNOFF) sim $(CONFIG) envphase --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at temp=27 --out $(DEPTH_OUT)/envphase27
	$(SWEEPS) sweeps.depth $(DEPTH_OUT)/corners $(DEPTH_OUT)/samples --envphase $(DEPTH_OUT)/envphase \
	  --envphase-27 $(DEPTH_OUT)/envphase27 --half-step 1.0 --target 0.1 --write doc/depth_budget.md

# TRIM TARGET AND SEARCH CHECK (outside CI, generated into doc/)
# The target runs hold code 1000 at 27 C and nominal supplies on each process.
# The check runs the search at the same conditions and in the eight samples, then
# both neighbours of each chosen code, for the processes and the two worst samples.
# TRIM_SAMPLES may name an earlier two-tone run of the eight samples.
TRIM_OUT ?= $(SWEEP_OUT)/trim
TRIM_SAMPLES ?=
SAMPLES_DIR = $(or $(TRIM_SAMPLES),$(TRIM_OUT)/samples)
TRIM_27 := --samples 0 --at temp=27 --at vdd=1.5 --at vddd=1.2
TRIM_PROCESSES := tt ss_cold ff_cold

trim-study: $(DEPS) gds
	-$(SIGNOFF) sim $(CONFIG) twotone --corner tt,ss_cold,ff_cold $(TRIM_27) --at search=0 --at env=1,0 \
	  -j $(SWEEP_JOBS) --out $(TRIM_OUT)/target
	-$(SIGNOFF) sim $(CONFIG) trim --corner tt,ss_cold,ff_cold $(TRIM_27) --out $(TRIM_OUT)/trim27
	-$(SIGNOFF) sim $(CONFIG) twotone --corner tt,ss_cold,ff_cold $(TRIM_27) --at env=1 -j $(SWEEP_JOBS) --out $(TRIM_OUT)/chosen
	$(if $(TRIM_SAMPLES),,-$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 8 -j $(SWEEP_JOBS) --out $(TRIM_OUT)/samples)
	for corner in $(TRIM_PROCESSES); do \
	  codes=$$($(SWEEPS) sweeps.trim neighbours $(TRIM_OUT)/chosen --case $$corner) || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) twotone --corner $$corner $(TRIM_27) --at env=1 --at search=0 --at trim=$$codes \
	    -j $(SWEEP_JOBS) --out $(TRIM_OUT)/near_$$corner; \
	done
	codes=$$($(SWEEPS) sweeps.trim neighbours $(SAMPLES_DIR) --case tt_sample --worst 2) || exit 1; \
	  last=$$($(SWEEPS) sweeps.trim neighbours $(SAMPLES_DIR) --case tt_sample --worst 2 --last-sample) || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples $$last --at env=1 --at search=0 --at trim=$$codes \
	    -j $(SWEEP_JOBS) --out $(TRIM_OUT)/near_samples
	$(SWEEPS) sweeps.trim --target-runs $(TRIM_OUT)/target --target-trim $(TRIM_OUT)/trim27 \
	  --check-runs $(TRIM_OUT)/chosen $(SAMPLES_DIR) $(addprefix $(TRIM_OUT)/near_,$(TRIM_PROCESSES) samples) \
	  --write doc/trim_study.md

# TRIM REGISTER LOGIC BENCH
# NETLIST (and SDF) run the same bench on a gate-level netlist of the register
TRIM_RTL_OUT ?= build/trim_rtl
NETLIST ?=
SDF ?=

.PHONY: trim-rtl

trim-rtl:
	$(PYTHON) benches/trim_rtl.py --out $(TRIM_RTL_OUT)$(if $(NETLIST), --netlist $(NETLIST) --prefix gate_)$(if $(SDF), --sdf $(SDF))

clean:
	rm -rf build

# TRIM REGISTER FLOW (stock flow to detailed route, then OpenSTA at the slow and fast corners)
TRIM_FLOW_OUT ?= build/trim_flow

.PHONY: trim-flow

trim-flow:
	flow/run.sh $(TRIM_FLOW_OUT)

# DRAWN CORE
PYTHON_EXE ?= python3
CORE_GDS := build/gds/jt_core.gds
CORE_SCHEMATIC := build/gds/jt_core.spice
BLOCKS := spice/core.spice spice/amp.spice spice/det.spice spice/lead.spice

.PHONY: gds layout-png core-signoff

gds: $(CORE_GDS) $(CORE_SCHEMATIC)

$(CORE_GDS): layout/jt_core.py
	$(PYTHON_EXE) -c "import gdstk" 2>/dev/null || $(PYTHON_EXE) -m pip install -q gdstk
	$(PYTHON_EXE) layout/jt_core.py

# LVS takes the blocks without their estimated wire loads, which the drawing replaces
$(CORE_SCHEMATIC): $(BLOCKS)
	mkdir -p build/gds
	cat $(BLOCKS) | grep -v cparasitic > $@

# SCHEMATIC CORE (signoff/schematic.toml simulates the blocks with their wire loads)
CORE_WIRED := build/sch/jt_core.spice

.PHONY: schematic

schematic: $(CORE_WIRED)

$(CORE_WIRED): $(BLOCKS)
	mkdir -p build/sch
	cat $(BLOCKS) > $@

layout-png: gds
	$(PYTHON_EXE) layout/render.py $(CORE_GDS) doc/layout.png

core-signoff: gds
	$(SIGNOFF) run signoff/core.toml

# RESULTS TABLES AND PLOTS (README and datasheet, from one signoff run)
# STRICT=1 fails where a run folder's commit cannot be read
RUN ?= build/signoff/joltra
CORE_RUN ?= build/signoff/core
SCHEMATIC_RUN ?= build/signoff/schematic
GAIN_RUN ?= $(RUN)
CI_TIME ?=
STRICT ?=
results:
	$(PYTHON) doc/results_table.py $(RUN) --run-note --core-run $(CORE_RUN) --schematic-run $(SCHEMATIC_RUN) \
	  --tag run --write README.md $(if $(STRICT),--strict)
	$(PYTHON) doc/results_table.py $(RUN) --write README.md
	$(PYTHON) doc/results_table.py $(RUN) --goals --tag goals --write README.md
	$(PYTHON) doc/results_table.py $(SCHEMATIC_RUN) --config signoff/schematic.toml --prefix schematic \
	  --tag schematic-results --write README.md
	$(PYTHON) doc/results_table.py $(SCHEMATIC_RUN) --config signoff/schematic.toml --goals --tag schematic-goals \
	  --write README.md
	$(PYTHON) doc/results_table.py $(CORE_RUN) --config signoff/core.toml --prefix core --tag core-results --write README.md
	$(PYTHON) doc/results_table.py $(RUN) --datasheet --core-run $(CORE_RUN) --schematic-run $(SCHEMATIC_RUN) \
	  --write doc/datasheet.md $(if $(STRICT),--strict)
	$(PYTHON) doc/cost_table.py $(RUN) $(SCHEMATIC_RUN) $(CORE_RUN) $(if $(CI_TIME),--time $(CI_TIME)) --write README.md

plots: $(DEPS)
	PYTHONPATH=. $(PYTHON) doc/plot_datasheet.py $(RUN) --gain-run $(GAIN_RUN) --out doc $(if $(STRICT),--strict)
