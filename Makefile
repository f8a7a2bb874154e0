# Liftia front end

CONFIG := signoff/liftia.toml
BLOCKS := tia_bias tia_filter tia_buffer tia_offset la_input
CONFIGS := $(CONFIG) signoff/top.toml signoff/core.toml $(BLOCKS:%=signoff/%.toml) signoff/crossings.toml
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
READY := $(VENV)/ready

# Put the project's Python first, so that signoff's post scripts and command benches run in it too,
# and let scripts import the model package from the project's root
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
SIM := signoff sim $(CONFIG)

.PHONY: all typical plots model test pytest signoff pending headroom headroom-crossings crossings junction datasheet tables layout layout-plot clean

all: typical plots

# Make the Python environment from requirements.txt, again whenever that file is newer
$(READY): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# Run the whole circuit at the typical corner, with tia_core extracted
typical: layout
	$(SIM) ac --corner tt
	$(SIM) prbs --corner tt

# Draw the typical frequency response and eye
plots: typical $(READY)
	$(PYTHON) scripts/plot_typical.py build/signoff/liftia.sim.ac/spec/ac build/signoff/liftia.sim.prbs/spec/prbs build/plots

# Run the model bench at the typical corner
model: layout
	$(SIM) model --corner tt

# Run what CI runs, timing every step and failing if any step failed
test:
	@status=0; \
	start=$$(date +%s); $(MAKE) --no-print-directory pytest || status=1; \
	echo "step pytest: $$(( $$(date +%s) - start )) s wall"; \
	start=$$(date +%s); $(MAKE) --no-print-directory signoff || status=1; \
	echo "step signoff: $$(( $$(date +%s) - start )) s wall"; \
	$(MAKE) --no-print-directory pending; \
	if [ $$status -ne 0 ]; then echo "test: a step failed"; fi; \
	exit $$status

pytest: $(READY)
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# List saturation headroom at both slow corners, or at the crossings
headroom: $(READY)
	$(PYTHON) scripts/headroom.py ss_cold ss_hot

headroom-crossings: $(READY)
	$(PYTHON) scripts/headroom.py ss_cold_low ss_hot_low ff_hot_low ff_hot_high ff_cold_high tt_low tt_high

# Run the block and whole-circuit benches at the crossings, and tabulate them in doc/crossings.rst
crossings: layout
	$(PYTHON) scripts/crossings.py

# Compare the followers' estimated p-well junction with the kit's diode at every corner
junction: layout
	$(PYTHON) scripts/junction.py

# Write the datasheet's tables and plots from one signoff run, named by RUN
RUN_ROOT ?= build/signoff
datasheet: layout $(READY)
	@test -n "$(RUN)" || { echo "make datasheet: name the run, for example RUN='the CI run of .ci/run at commit abc1234'"; exit 1; }
	$(SIM) imon_curve --corner tt,ss_hot,ss_cold,ff_cold --at iavg=5e-5 -j 4 --out $(RUN_ROOT)/liftia.sim.imon_curve
	$(PYTHON) scripts/plot_datasheet.py $(RUN_ROOT) doc/img --run "$(RUN)"
	$(PYTHON) scripts/datasheet.py $(RUN_ROOT) --run "$(RUN)"

# Build the gm/ID and fT tables and their plots
tables: $(READY)
	$(PYTHON) scripts/gmid_tables.py build
	$(PYTHON) scripts/gmid_tables.py plot

# Draw every block and the top level into build/gds, and the top level's LEF into build/lef
layout: $(READY)
	$(PYTHON) scripts/layout_liftia.py
	$(PYTHON) scripts/layout_la_input.py

# Draw the layout pictures for the docs
layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/gds/tia_core.gds doc/img/layout_tia_core.png
	$(PYTHON) scripts/plot_layout.py build/gds/liftia.gds doc/img/layout_liftia.png

clean:
	rm -rf build
