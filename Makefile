# remlay: views of every cell, unit tests and the whole sign-off.

PYTHON ?= python3
BUILD ?= build
JOBS ?= $(shell nproc)
STAMP := $(BUILD)/.deps

.PHONY: all views committed-views test unit signoff check-guard-ring clean

all: views

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@mkdir -p $(BUILD) && touch $@

views: $(STAMP)
	$(PYTHON) -m blocks.build $(BUILD)

# refresh the committed SPICE and LEF views from a build
committed-views: views
	mkdir -p views/spice views/lef
	cp $(BUILD)/spice/*.spice views/spice/
	cp $(BUILD)/lef/*.lef views/lef/

test: unit signoff

unit: views
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/channel_hg50.toml -j $(JOBS)

check-guard-ring: views
	$(PYTHON) -m remlay.checks.guard_ring $(BUILD)/gds/pa_input_array.gds --cell pa_input_array --expect 3

clean:
	rm -rf $(BUILD)
