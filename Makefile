# BAMCO: generated views, tests and sign-off
HOST_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff runs the benches' post scripts and the model bench as `python3`, so it must find the venv's first
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: all setup build tables combiner probes layout extracted test signoff plots records clean crossings driver_band

all: build

# the project's Python packages live in a venv of their own, because Debian's python3 refuses pip
setup: $(VENV)/requirements.stamp

$(VENV)/requirements.stamp: requirements.txt
	@$(HOST_PYTHON) -c 'import venv, ensurepip' 2> /dev/null || { \
		echo "setup: $(HOST_PYTHON) has no venv module, installing python3-venv"; \
		apt-get update -qq && apt-get install -y -qq python3-venv; }
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

$(VENV)/matplotlib.stamp: $(VENV)/requirements.stamp
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	touch $@

# generated files, committed beside their generators, and the pa_cell layout (built, never committed)
build: tables combiner probes extracted

tables: setup
	$(PYTHON) -m bamco.devices --write

combiner: setup
	$(PYTHON) -m bamco.combiner --write circuits/pa_combiner_values.sp > /dev/null

probes: setup
	$(PYTHON) -m bamco.probes --write

layout: setup
	$(PYTHON) layout/pa_cell.py

# Magic's netlist of the drawn cell, and the same with its equal fingers as one instance each (m),
# which the whole-amplifier benches simulate
EXTRACTED := build/extracted/pa_cell.spice
extracted: build/extracted/pa_cell_merged.spice

$(EXTRACTED): layout/pa_cell.py circuits/pa_cell.sp signoff/pa_cell.toml | setup
	$(PYTHON) layout/pa_cell.py
	$(WITH_VENV) signoff extract signoff/pa_cell.toml pa_cell

build/extracted/pa_cell_merged.spice: $(EXTRACTED) bamco/extraction.py | setup
	$(PYTHON) -m bamco.extraction $< $@

# the tests hold the benches' netlist of pa_cell to Magic's own, so they need the extraction
test: setup $(EXTRACTED)
	$(PYTHON) -m pytest -q tests

signoff: setup build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(WITH_VENV) signoff run $$config || exit 1; \
	done

clean:
	rm -rf build .pytest_cache

# datasheet plots from the tt runs of the last sign-off
plots: $(VENV)/matplotlib.stamp
	$(PYTHON) -m bamco.plots
	$(PYTHON) layout/pa_cell.py --png doc/plots/pa_cell_layout.png

# model records too long for CI: the 1.6 to 2.7 GHz sweep and the state transfer, from a model
# fitted by the model bench at tt (its run folder is build/model)
records: $(VENV)/matplotlib.stamp build
	$(WITH_VENV) signoff sim signoff/bamco.toml model --corner tt --out build/model
	$(PYTHON) -m bamco.model records build/model/spec/model/tt/model.json doc/plots > doc/model_records.md

# the driver bench at 1.8 and 2.5 GHz, outside CI, which runs 2.2 GHz alone, with its figures in
# doc/driver_band.md (more corners with DRIVER_BAND_CORNERS=tt,ss_hot,ss_cold,ff_hot,ff_cold)
DRIVER_BAND_CORNERS ?= tt

driver_band: setup build
	rm -rf build/driver_band
	$(WITH_VENV) signoff sim crossings/crossings.toml driver_band --corner $(DRIVER_BAND_CORNERS) -j 2 --out build/driver_band
	$(PYTHON) -m bamco.driver_band build/driver_band doc/driver_band.md

# crossings of the ranges outside the locked corners, run outside CI (make -j crossings);
# each run's figures land in build/crossings/CORNER-BENCH.log, recorded in doc/crossings.md
CROSSING_CORNERS := ss_hot_bcs ff_cold_wcs ff_hot_low ss_cold_high ss_hot_vddh_high ff_cold_vddh_low
CROSSING_BENCHES := startup smallsig cell quiescent vcas_loop compress states band
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)-$(bench).log)) \
	build/crossings/tt-vddh_late.log

crossings: $(CROSSING_RUNS)

build/crossings/%.log: setup
	@mkdir -p build/crossings
	-$(WITH_VENV) signoff sim crossings/crossings.toml $(lastword $(subst -, ,$*)) --corner $(firstword $(subst -, ,$*)) \
		--out build/crossings/$* > $@ 2>&1
