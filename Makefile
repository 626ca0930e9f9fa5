# ----------------------------------------------------------------------
# Makefile  layouts, netlists, tests and sign-off
# ----------------------------------------------------------------------

SHELL     := /bin/bash
PYTHON311 ?= python3.11
VENV      := .venv
PYTHON    := $(VENV)/bin/python
PEX_VENV  := .venv-pex
CELLS     := $(basename $(notdir $(wildcard designs/*.toml)))

# klayout-pex installs on Python 3.12 only. Under pyenv that version is
# not the default, so the interpreters of pyenv's 3.12 versions are tried too.
PYENV_HOME = $(or $(PYENV_ROOT),$(shell command -v pyenv >/dev/null 2>&1 && dirname $$(dirname $$(readlink -f $$(command -v pyenv)))))
PYTHON312 ?= $(shell for candidate in python3.12 $(wildcard $(PYENV_HOME)/versions/3.12*/bin/python3.12); do \
                 "$$candidate" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null \
                 && { command -v "$$candidate"; break; }; done)

export PYTHONPATH := $(CURDIR)

# step name, command: runs it and prints its time
timed = start=$$SECONDS; $(2); status=$$?; echo "==== $(1) took $$((SECONDS - start)) s"; exit $$status

.PHONY: all cells pex $(CELLS:%=pex-%) signoff test pytest clean check-rings check-current

all: cells signoff

# ---------------------------------------------------------------- environment

$(VENV)/stamp: requirements.txt
	$(PYTHON311) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(PEX_VENV)/stamp: requirements-pex.txt
	@[ -n "$(PYTHON312)" ] || { echo "python3.12 is not found; klayout-pex needs it" >&2; exit 1; }
	$(PYTHON312) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements-pex.txt
	touch $@

# ---------------------------------------------------------------- layouts and netlists

cells: $(VENV)/stamp
	$(PYTHON) -m sg13rf.build $(CELLS)

# ---------------------------------------------------------------- own extraction

JOBS ?= 2

pex: cells $(PEX_VENV)/stamp
	@$(MAKE) --no-print-directory -j$(JOBS) $(CELLS:%=pex-%)

$(CELLS:%=pex-%): pex-%: $(PEX_VENV)/stamp
	$(PYTHON) -m sg13rf.pex $*

# ---------------------------------------------------------------- own checks

check-rings: cells
	$(PYTHON) -m sg13rf.checks.rings $(CELLS:%=build/gds/%.gds)

# numpy's BLAS would take every core for the small solves of the check
check-current: cells
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m sg13rf.checks.current --jobs $(JOBS) $(CELLS)

# ---------------------------------------------------------------- sign-off

signoff: pex
	signoff run signoff/primitives.toml

# ---------------------------------------------------------------- tests

pytest: $(VENV)/stamp
	$(PYTHON) -m pytest tests -q

test: $(VENV)/stamp $(PEX_VENV)/stamp
	@$(call timed,cells,$(MAKE) --no-print-directory cells)
	@$(call timed,pex,$(MAKE) --no-print-directory pex)
	@$(call timed,pytest,$(MAKE) --no-print-directory pytest)
	@$(call timed,check-rings,$(MAKE) --no-print-directory check-rings)
	@$(call timed,check-current,$(MAKE) --no-print-directory check-current)
	@failed=0; \
	for config in primitives vga; do \
	    ( $(call timed,signoff $$config,signoff run signoff/$$config.toml) ) || failed=1; \
	done; \
	exit $$failed

clean:
	rm -rf build spec
