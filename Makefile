# BAMCO: generated views, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build tables combiner probes test signoff plots clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt || \
	$(PYTHON) -m pip install --quiet --no-cache-dir --user -r requirements.txt

# generated files, committed beside their generators
build: tables combiner probes

tables:
	$(PYTHON) -m bamco.devices --write

combiner:
	$(PYTHON) -m bamco.combiner --write circuits/pa_combiner_values.sp > /dev/null

probes:
	$(PYTHON) -m bamco.probes --write

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build .pytest_cache

# datasheet plots from the tt runs of the last sign-off
plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib || $(PYTHON) -m pip install --quiet --no-cache-dir --user matplotlib
	$(PYTHON) -m bamco.plots
