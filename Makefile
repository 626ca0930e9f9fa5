# ----------------------------------------------------------------------
# Makefile  layouts, netlists, tests and sign-off
# ----------------------------------------------------------------------

SHELL     := /bin/bash
PYTHON311 ?= python3.11
VENV      := .venv
PYTHON    := $(VENV)/bin/python
CELLS     := $(basename $(notdir $(wildcard designs/*.toml)))

export PYTHONPATH := $(CURDIR)

# step name, command: runs it and prints its time
timed = start=$$SECONDS; $(2); status=$$?; echo "==== $(1) took $$((SECONDS - start)) s"; exit $$status

.PHONY: all cells signoff test pytest clean check-rings

all: cells signoff

# ---------------------------------------------------------------- environment

$(VENV)/stamp: requirements.txt
	$(PYTHON311) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- layouts and netlists

cells: $(VENV)/stamp
	$(PYTHON) -m sg13rf.build $(CELLS)

# ---------------------------------------------------------------- own checks

check-rings: cells
	$(PYTHON) -m sg13rf.checks.rings $(CELLS:%=build/gds/%.gds)

# ---------------------------------------------------------------- sign-off

signoff: cells
	signoff run signoff/primitives.toml

# ---------------------------------------------------------------- tests

pytest: $(VENV)/stamp
	$(PYTHON) -m pytest tests -q

test: $(VENV)/stamp
	@$(call timed,cells,$(MAKE) --no-print-directory cells)
	@$(call timed,pytest,$(MAKE) --no-print-directory pytest)
	@$(call timed,check-rings,$(MAKE) --no-print-directory check-rings)
	@failed=0; \
	for config in primitives vga; do \
	    ( $(call timed,signoff $$config,signoff run signoff/$$config.toml) ) || failed=1; \
	done; \
	exit $$failed

clean:
	rm -rf build spec
