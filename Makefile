# pacsi build and check targets
PYTHON := .venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIM := build/signoff/sim
MODEL_RUN := build/model

.PHONY: all venv sim corners mismatch crossings unit signoff test model records gds layout budget datasheet clean

all: test

venv: $(PYTHON)

$(PYTHON):
	/usr/bin/python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt

# Whole cell at typical, full-range sine, held samples printed and plotted
sim: $(PYTHON) gds
	signoff sim signoff/pacsi.toml function --corner tt --out $(SIM)
	$(PYTHON) -m figures.plot_function $(SIM)/spec/function/tt/function.dat doc/function_tt.png

# Every bench at every corner, one bench at a time, and the operating-point table
corners: $(PYTHON) gds
	status=0; for bench in op clkgen function settling thd injection noise stability feedthrough aperture; do \
	  signoff sim signoff/pacsi.toml $$bench || status=1; \
	done; \
	$(PYTHON) -m figures.op_table build/signoff/pacsi.sim.op/spec/op "make corners at commit $$(git rev-parse --short HEAD)" doc/operating_points.rst; \
	exit $$status

mismatch: $(PYTHON) gds
	signoff sim signoff/pacsi.toml offset --corner tt --samples 30

# Every bench once at each crossing of runs/crossings.toml, four at a time, then doc/crossings.rst.
# As in the budget, a missed row still leaves its records, so the run's exit code is printed, not obeyed.
CROSSING_DIR := build/crossings
CROSSINGS := ss_cold_low_passives ss_hot_low_passives ff_hot_high_passives ff_cold
CROSSING_BENCHES := op clkgen function settling thd injection noise stability feedthrough aperture
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(CROSSING_DIR)/$(bench)_$(corner).commit))

crossings: $(PYTHON) gds
	rm -rf $(CROSSING_DIR)
	$(MAKE) -j4 $(CROSSING_RUNS)
	$(PYTHON) -m figures.crossings $(CROSSING_DIR) doc/crossings.rst

$(CROSSING_DIR)/%.commit:
	mkdir -p $(CROSSING_DIR)
	bench=$$(echo $* | cut -d_ -f1); corner=$$(echo $* | cut -d_ -f2-); \
	signoff sim runs/crossings.toml $$bench --corner $$corner --out $(CROSSING_DIR)/$* > $(CROSSING_DIR)/$*.log 2>&1 || echo "signoff sim $$bench at $$corner exited with $$?, see $(CROSSING_DIR)/$*.log"
	git describe --always --abbrev=7 --dirty > $@

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Every configuration, then the list of what is still open
signoff: $(PYTHON) gds
	status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The unit tests run beside the sign-off runs, and their report follows them
test: $(PYTHON)
	mkdir -p build
	$(MAKE) --no-print-directory unit > build/unit.log 2>&1 & unit=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	wait $$unit || status=1; \
	echo "== unit tests"; cat build/unit.log; exit $$status

# The drawn core, then its extracted netlist for the benches
gds:
	$(PYTHON_EXE) layout/pacsi_core.py

layout: gds
	signoff extract signoff/pacsi_core.toml

# The real-number model fitted from block runs at typical and compared in THD with the transistors
model: $(PYTHON) gds
	signoff sim signoff/pacsi.toml model --corner tt --out $(MODEL_RUN)
	git describe --always --dirty > $(MODEL_RUN)/commit

# Records too long for CI, from the parameters of the last make model, committed under runs/model
records: $(PYTHON)
	$(PYTHON) -m model.records $(MODEL_RUN)/spec/model/tt/model runs/model

# Error budget at tt: one signoff sim run a bench, two at a time, each stamped with its commit.
# The stretched staircase is the longest run, so it starts first.
BUDGET := build/budget
BUDGET_RUNS := budget_stretched thd budget_staircase budget_injection function noise offset budget_conductance
BUDGET_FLAGS_offset := --samples 0

# The core's GDS is built only where it is missing, since each build stamps a new time in it
budget: $(PYTHON)
	test -f build/gds/pacsi_core.gds || $(MAKE) gds
	rm -rf $(BUDGET)
	$(MAKE) -j2 $(BUDGET_RUNS:%=$(BUDGET)/%.commit)
	$(PYTHON) -m figures.budget $(BUDGET) doc/budget.rst $(BUDGET)/budget.json

# A missed row still leaves its records, which figures/budget.py checks, so the run's exit code is printed, not obeyed
$(BUDGET)/%.commit:
	mkdir -p $(BUDGET)
	signoff sim signoff/pacsi.toml $* --corner tt $(BUDGET_FLAGS_$*) --out $(BUDGET)/$* > $(BUDGET)/$*.log 2>&1 || echo "signoff sim $* exited with $$?, see $(BUDGET)/$*.log"
	git describe --always --abbrev=7 --dirty > $@

# The datasheet runs what it needs only where it is missing. figures/datasheet.py fails on a
# sign-off run whose inputs have changed since, and names the run to repeat.
MODEL_RECORDS := runs/model/thd_amplitude.csv runs/model/thd_frequency.csv runs/model/spectrum_1024.csv

datasheet: $(PYTHON) | $(MODEL_RECORDS) build/signoff/pacsi/report.json build/signoff/pacsi_core/report.json $(BUDGET)/budget.json
	$(PYTHON) -m figures.datasheet doc/datasheet.rst

$(MODEL_RECORDS):
	@echo "make datasheet: $@ is missing, run make model and then make records"; exit 1

build/signoff/%/report.json: | $(PYTHON)
	test -f build/gds/pacsi_core.gds || $(MAKE) gds
	signoff run signoff/$*.toml || echo "signoff run signoff/$*.toml exited with $$?; the datasheet prints its verdict"

$(BUDGET)/budget.json:
	$(MAKE) budget

clean:
	rm -rf build
