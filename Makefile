# remlay: views of every cell, unit tests and the whole sign-off.

PYTHON ?= python3
BUILD ?= build
# every processor, whatever OMP_NUM_THREADS says; ngspice runs keep one thread each
JOBS ?= $(shell nproc --all)
STAMP := $(BUILD)/.deps
CONFIGS := signoff/channel_hg50.toml signoff/primitives.toml

.PHONY: all views committed-views test unit signoff check-guard-ring clean

all: views

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@mkdir -p $(BUILD) && touch $@

# The cell script runs as a file, so without PYTHONPATH it would import the
# installed remlay, which may belong to another checkout.
views: $(STAMP)
	$(PYTHON) -m blocks.build $(BUILD)
	PYTHONPATH=$(CURDIR) $(PYTHON) tests/cases/primitive_cells.py $(BUILD)/primitives

# refresh the committed SPICE and LEF views from a build
committed-views: views
	mkdir -p views/spice views/lef views/primitives/spice views/primitives/lef
	for cell in $$($(PYTHON) -c 'import blocks.build as b; print(*b.CELLS)'); do \
	    cp $(BUILD)/spice/$$cell.spice views/spice/ && cp $(BUILD)/lef/$$cell.lef views/lef/ || exit 1; \
	done
	for cell in $$($(PYTHON) -c 'import blocks.build as b; print(*b.SCHEMATICS)'); do \
	    cp $(BUILD)/spice/$$cell.spice views/spice/ || exit 1; \
	done
	for cell in $$(cd tests/cases && $(PYTHON) -c 'import primitive_cells as p; print(*p.CELLS)'); do \
	    cp $(BUILD)/primitives/spice/$$cell.spice views/primitives/spice/ && cp $(BUILD)/primitives/lef/$$cell.lef views/primitives/lef/ || exit 1; \
	done

test: unit signoff

unit: views
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "=== unit tests took $$(($$(date +%s) - start)) s"; exit $$status

signoff: views
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); echo "=== signoff run $$config -j $(JOBS)"; \
	    signoff run $$config -j $(JOBS) || status=1; \
	    echo "=== signoff run $$config took $$(($$(date +%s) - start)) s"; \
	done; exit $$status

check-guard-ring: views
	$(PYTHON) -m remlay.checks.guard_ring $(BUILD)/gds/pa_input_array.gds --cell pa_input_array --expect 3

clean:
	rm -rf $(BUILD)
