SHELL := /bin/bash
CONFIG := signoff/nowmask.toml
CORNERS := tt_1p20V_27C ss_0p90V_m40C ff_1p32V_125C sf_0p90V_m40C fs_1p32V_125C
BENCHES := pattern access detect detect_mc balance precharge power power_blocks leakage decoder column store
GENERATED := $(addprefix benches/,pattern.sp access.sp power.sp power_blocks.sp precharge.sp powerup_re_low.sp powerup_read_first.sp)

.PHONY: all venv decks typ corners mc sim test pytest signoff cputime check-decks tff-sweep powerup err-skew store-timing sag detect-late-address plot cosim rtl flow sweep datasheet

all: decks

# PYTHON ENVIRONMENT
# Every Python step runs in build/venv, made from the distribution's python3, which refuses packages from pip
# (externally managed). Its bin goes first on PATH, because signoff starts the command benches as python3 -m.
BASE_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
PACKAGES := numpy scipy matplotlib pytest
VENV_READY := $(VENV)/installed
export PATH := $(VENV)/bin:$(PATH)

# KLayout's own Python where PYTHON_EXE names it, else the environment's (bash .ci/run adds klayout to it)
ifeq ($(strip $(PYTHON_EXE)),)
PYTHON_EXE := $(PYTHON)
endif

venv: $(VENV_READY)

$(VENV_READY):
	@$(BASE_PYTHON) -c "import ensurepip, venv" 2>/dev/null || { echo "make: $(BASE_PYTHON) has no venv module; install python3-venv as root (bash .ci/run does)"; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet --disable-pip-version-check --no-input $(PACKAGES)
	echo "$(PACKAGES)" > $@

# GENERATED DECKS
decks: $(GENERATED)
# The power decks take the top and colcore from their schematics.
$(GENERATED) &: nowmask/decks.py nowmask/program.py nowmask/spice.py nowmask/supplies.py spice/nowmask.sp spice/colcore.sp | $(VENV_READY)
	$(PYTHON) -m nowmask.decks benches

check-decks: | $(VENV_READY)
	mkdir -p build/decks-check && $(PYTHON) -m nowmask.decks build/decks-check
	@for deck in $(notdir $(GENERATED)); do \
	  cmp -s benches/$$deck build/decks-check/$$deck || { echo "benches/$$deck differs from its generator: run make decks"; exit 1; }; \
	done

# LAYOUT
# klayout.db and the kit's PCells come from KLayout's own Python.
.PHONY: layout layout-picture
# The kit's PCell library writes and deletes fixed files in /tmp when it loads, so layout builds that run
# side by side (signoff builds its faults in parallel) take turns.
layout: | $(VENV_READY)
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "make layout: $(PYTHON_EXE) has no klayout.db; set PYTHON_EXE to KLayout's Python, or run bash .ci/run, which adds klayout to build/venv"; exit 1; }
	flock /tmp/nowmask-sg13g2-pycells.lock $(PYTHON_EXE) layout/colcore.py

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py

# DESIGN RUNS
typ: decks layout
	signoff sim $(CONFIG) pattern --corner tt_1p20V_27C
	$(PYTHON) -m nowmask.typ build/signoff/nowmask.sim.pattern/spec/pattern/tt_1p20V_27C

corners: decks layout
	signoff run $(CONFIG) --only spec

mc: decks layout
	@case "$(VDD)" in \
	  0.9|0.90) ;; \
	  "") echo "make mc: give VDD (the mismatch row is specified at VDD=0.9)"; exit 2;; \
	  *) echo "make mc: no mismatch corner at VDD=$(VDD); the specification runs it at 0.9 V only"; exit 2;; \
	esac
	signoff sim $(CONFIG) detect_mc --corner ss_0p90V_m40C --samples 40

sim: decks layout
	@echo " $(BENCHES) " | grep -q " $(BENCH) " || { echo "make sim: unknown BENCH '$(BENCH)'; one of: $(BENCHES)"; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "make sim: unknown CORNER '$(CORNER)'; one of: $(CORNERS)"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# REPLAY CONTROLLER
# Self-checking testbench and reset test in Icarus Verilog, with their logs in build/rtl
rtl: | $(VENV_READY)
	$(PYTHON) -m nowmask.rtl

# The stock OpenROAD flow on rtl/*.sv, then timing at the kit's slow and fast libraries (doc/flow.rst).
flow: | $(VENV_READY)
	signoff sim $(CONFIG) flow

# MODEL SWEEP
# CORNER is slow, typical or fast (ss_0p90V_m40C, tt_1p20V_27C, ff_1p32V_125C); the model bench runs there at
# VDD and the model prints its three rates at each period. The arguments are checked before anything runs.
SWEEP_ARGS = --corner "$(CORNER)" --vdd "$(VDD)" --periods "$(PERIODS)" --trials "$(TRIALS)" --kit "$(KIT)"

sweep: | $(VENV_READY)
	@$(PYTHON) -m model.sweep --check-only $(SWEEP_ARGS)
	@$(MAKE) --no-print-directory layout >/dev/null
	@$(PYTHON) -m model.sweep $(SWEEP_ARGS)

# LONG RUNS
# Results are recorded in doc/design_review.rst, failures too.
tff-sweep: decks layout
	signoff sim $(CONFIG) tff_sweep

powerup: decks layout
	signoff sim $(CONFIG) powerup_re_low
	signoff sim $(CONFIG) powerup_read_first

# The store alone at every corner: M's setup and its resolution there, and the setup of the ERR and DOUT
# captures. A search whose bracket holds no change prints no figure, and the target then fails.
STORE_TIMING_FIGURES := m_setup_ps m_resolve_aperture_ps err_capture_setup_ps dout_capture_setup_ps
STORE_TIMING_RUN := build/signoff/store_timing
comma := ,
empty :=
space := $(empty) $(empty)

store-timing: | $(VENV_READY)
	signoff sim $(CONFIG) store_timing --corner $(subst $(space),$(comma),$(CORNERS)) -j 2 --out $(STORE_TIMING_RUN)
	@failed=0; for corner in $(CORNERS); do \
	  log=$(STORE_TIMING_RUN)/spec/store_timing/$$corner/run.log; \
	  for figure in $(STORE_TIMING_FIGURES); do \
	    line=$$(grep -h "^$$figure = " $$log 2>/dev/null); \
	    if [ -n "$$line" ]; then echo "$$corner: $$line"; else echo "$$corner: $$figure not measured"; failed=1; fi; \
	  done; \
	done; exit $$failed

# Largest supply sag held over the reads that keeps zero missed detections at 0.6 of the unsagged fault-free
# period, at tt, ff and ss at 1.0 V. Until colcore's layout is drawn again it runs on colcore's schematic;
# SAG_VIEW= runs the extracted core after make layout.
SAG_VIEW ?= --schematic
SAG_RUN := build/signoff/sag

sag: | $(VENV_READY)
	signoff sim $(CONFIG) sag --corner tt_1p20V_27C,ff_1p32V_125C -j 2 $(SAG_VIEW) --out $(SAG_RUN)/nominal; \
	nominal=$$?; \
	signoff sim $(CONFIG) sag --corner ss_0p90V_m40C --at vdd=1.0 $(SAG_VIEW) --out $(SAG_RUN)/ss_1p0V; \
	low=$$?; \
	[ $$nominal -eq 0 ] && [ $$low -eq 0 ]

detect-late-address: layout
	signoff sim $(CONFIG) detect_late_address

# The replay controller's RTL (Icarus, through d_cosim) drives the transistor port at ss, 0.9 V, -40 C, at 0.7
# of the fault-free period that the same run finds.
cosim: layout
	signoff sim $(CONFIG) cosim --corner ss_0p90V_m40C

err-skew: layout
	for corner in ff_1p32V_125C ss_0p90V_m40C; do \
	  signoff sim $(CONFIG) err_skew --corner $$corner > /dev/null; \
	  echo "$$corner: $$(grep -h 'capture_errors =' build/signoff/nowmask.sim.err_skew/spec/err_skew/$$corner/run.log)"; \
	done

# DATASHEET AND PLOTS
# From a finished signoff run of signoff/nowmask.toml (RUN), with the run named as the datasheet gives it.
# signoff writes report.json last, so a run without it is missing or unfinished.
RUN ?= build/signoff/nowmask
RUN_NAME ?= a local run of signoff/nowmask.toml
NO_RUN = { echo "make $@: no finished signoff run in $(RUN) (report.json); run signoff run $(CONFIG) first (make test runs it)"; exit 1; }

datasheet: | $(VENV_READY)
	@[ -f $(RUN)/report.json ] || $(NO_RUN)
	@$(MAKE) --no-print-directory layout-picture
	signoff sim $(CONFIG) waves --corner tt_1p20V_27C --out build/datasheet/waves
	$(PYTHON) -m nowmask.datasheet --run $(RUN) --waves build/datasheet/waves --name "$(RUN_NAME)"

plot: | $(VENV_READY)
	@[ -f $(RUN)/report.json ] || $(NO_RUN)
	$(PYTHON) -m nowmask.plots $(RUN) doc/detect_sweep.png

# CI CHECK
test: pytest check-decks signoff

pytest: | $(VENV_READY)
	$(PYTHON) -m pytest -q tests

# signoff runs as many benches at once as the machine has usable cores, at most four (nowmask.cores). Eight
# side by side on an eight-core machine took 1.6 times the CPU time of a lone run, four 1.1 times
# (doc/budget.rst). SIGNOFF_JOBS=2 counts the budget as a two-core machine spends it.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: decks layout
	@echo "== pending (signoff/pending)"; cat signoff/pending; echo
	@jobs=$${SIGNOFF_JOBS:-$$($(PYTHON) -m nowmask.cores)} || exit 1; \
	echo "== $$jobs benches at once"; \
	mkdir -p build; failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $$jobs 2>&1 | tee build/signoff-$$name.log; \
	  status=$${PIPESTATUS[0]}; \
	  if [ $$status -ne 0 ] || tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(FAIL\|ERROR\)'; then failed=1; fi; \
	done; \
	echo "== simulation time"; $(PYTHON) -m nowmask.cputime $(addprefix build/signoff/,$(basename $(notdir $(CONFIGS)))) || failed=1; \
	exit $$failed

cputime: | $(VENV_READY)
	$(PYTHON) -m nowmask.cputime $(addprefix build/signoff/,$(basename $(notdir $(CONFIGS))))
