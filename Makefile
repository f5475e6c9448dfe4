# UWB noise-cancelling LNA

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build tables test check pending typical crossings clean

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

# Full sign-off: every configuration, every corner
check: build test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

# The open items: every row not met and every part not built yet
pending:
	@test -s signoff/pending || { echo "signoff/pending is missing or empty"; exit 1; }
	@echo "open items (signoff/pending):"
	@sed 's/^/    /' signoff/pending

# Typical-corner characterisation: every bench of signoff/lna.toml, then a summary
typical:
	$(PYTHON) -m benches.typical

# Crossings of the corners, outside CI: writes doc/crossings.rst
crossings:
	$(PYTHON) -m benches.crossings

clean:
	rm -rf build
