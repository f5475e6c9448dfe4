# UWB noise-cancelling LNA

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
VENV := build/venv
# Simulators at a time; each target has its own default unless JOBS is given
JOBS ?=
GDS := build/gds/lna_core.gds
FINGERS := build/gds/lna_core_fingers.csv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build tables layout model rulecheck gatecheck test check pending typical crossings \
	statmc datasheet trimcurve gainspread compression clean

all: build

# Regenerate the committed gm/ID tables
tables:
	$(PYTHON) tables/gmid.py --out tables --work build/tables/work

# Build every generated view into build/ for comparison with the committed ones
build:
	$(PYTHON) tables/gmid.py --out build/tables --work build/tables/work

# Python packages the tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet pytest

test:
	$(PYTHON) -m pytest -q tests

# Verilog-A model of the LNA, compiled for ngspice
MODEL := build/model/lna.osdi

$(MODEL): model/lna.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(MODEL)

# Layout of the core: gdstk in a venv that also sees KLayout's Python module
$(VENV)/bin/python:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet gdstk

$(VENV)/matplotlib.stamp: $(VENV)/bin/python
	$(VENV)/bin/pip install --no-cache-dir --quiet matplotlib
	touch $@

layout: $(VENV)/bin/python
	$(VENV)/bin/python layout/lna_core.py --gds $(GDS) --fingers $(FINGERS)

# Own measurements of the drawn core: LU.b distance, wide-metal spacing, gate contacts and estimates
rulecheck: layout
	$(PYTHON) layout/check_rules.py $(GDS) --top lna_core

gatecheck: layout
	$(PYTHON) layout/gatecheck.py --gds $(GDS) --fingers $(FINGERS) --netlist circuits/lna.spice \
		--card M_bl=sg13g2_lv_pmos_psp_rf

# Full sign-off: the own layout checks, then every configuration at every corner
check: build layout model test
	@status=0; \
	$(MAKE) --no-print-directory rulecheck || status=1; \
	$(MAKE) --no-print-directory gatecheck || status=1; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# The open items: every row not met and every part not built yet
pending:
	@test -s signoff/pending || { echo "signoff/pending is missing or empty"; exit 1; }
	@echo "open items (signoff/pending):"
	@sed 's/^/    /' signoff/pending

# Typical-corner characterisation: every bench of signoff/lna.toml side by side, then a summary
typical: layout model
	$(PYTHON) -m benches.typical --jobs $(or $(JOBS),4)

# Crossings of the corners on the extracted core, outside CI: writes doc/crossings.rst
crossings: layout
	$(PYTHON) -m benches.crossings --jobs $(or $(JOBS),2)

# Kit's global process statistics on the extracted core, outside CI: writes doc/statmc.rst
statmc: layout
	$(PYTHON) -m benches.statmc run --jobs $(or $(JOBS),2)

# Datasheet plots and tables from signoff sim runs of every bench (outside CI)
datasheet: $(VENV)/matplotlib.stamp layout model
	$(VENV)/bin/python -m benches.datasheet run --jobs $(or $(JOBS),2)
	$(VENV)/bin/python -m benches.datasheet datasheet

# NF against trim code at every corner, from the trim bench alone
trimcurve: $(VENV)/matplotlib.stamp layout
	$(VENV)/bin/python -m benches.datasheet run trim --jobs $(or $(JOBS),2)
	$(VENV)/bin/python -m benches.datasheet trimcurve

# S21 at 5 GHz against the least in-band S21 at every corner, from the sp bench alone
gainspread: layout
	$(PYTHON) -m benches.datasheet run sp --jobs $(or $(JOBS),2)
	$(PYTHON) -m benches.datasheet gainspread

# Input power sweep at 5 GHz in both gain modes at every corner, outside CI: writes
# doc/compression.rst and doc/figures/compression.png
compression: $(VENV)/matplotlib.stamp layout
	$(VENV)/bin/python -m benches.compression run --jobs $(or $(JOBS),2)
	$(VENV)/bin/python -m benches.compression report

clean:
	rm -rf build
