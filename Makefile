# Liftia front end

CONFIG := signoff/liftia.toml
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: all typical plots test pytest signoff pending headroom crossings junction tables clean

all: typical plots

# Run the whole circuit at the typical corner
typical:
	$(SIM) ac --corner tt
	$(SIM) prbs --corner tt

# Draw the typical frequency response and eye
plots: typical
	$(PYTHON) scripts/plot_typical.py build/signoff/liftia.sim.ac/spec/ac build/signoff/liftia.sim.prbs/spec/prbs build/plots

# Run what CI runs, timing each step
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; \
	echo "step pytest: $$(( $$(date +%s) - start )) s wall"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; \
	echo "step signoff: $$(( $$(date +%s) - start )) s wall"
	@$(MAKE) --no-print-directory pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# List saturation headroom at both slow corners
headroom:
	$(PYTHON) scripts/headroom.py ss_cold ss_hot

# Run the block and whole-circuit benches at the crossings, and tabulate them in doc/crossings.rst
crossings:
	$(PYTHON) scripts/crossings.py

# Compare the followers' estimated p-well junction with the kit's diode at every corner
junction:
	$(PYTHON) scripts/junction.py

# Build the gm/ID and fT tables and their plots
tables:
	$(PYTHON) scripts/gmid_tables.py build
	$(PYTHON) scripts/gmid_tables.py plot

clean:
	rm -rf build
