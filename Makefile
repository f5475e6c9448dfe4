# UWB noise-cancelling LNA

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp trim tran power op dac resnoise trim_mc

.PHONY: all deps build tables test check pending typical clean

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

# Typical-corner characterisation, one bench at a time
typical:
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/lna.toml $$bench --corner typ || exit 1; \
	done

clean:
	rm -rf build
