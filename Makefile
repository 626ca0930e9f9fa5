# ----------------------------------------------------------------------
# Makefile  layouts, netlists, tests and sign-off
# ----------------------------------------------------------------------

SHELL     := /bin/bash
PYTHON311 ?= python3.11
VENV      := .venv
PYTHON    := $(VENV)/bin/python
PEX_VENV  := .venv-pex
BLOCKS    := vga
ALL_CELLS := $(filter-out $(BLOCKS),$(basename $(notdir $(wildcard designs/*.toml))))
CELLS     ?= $(ALL_CELLS)

# klayout-pex installs on Python 3.12 only. Under pyenv that version is
# not the default, so the interpreters of pyenv's 3.12 versions are tried too.
PYENV_HOME = $(or $(PYENV_ROOT),$(shell command -v pyenv >/dev/null 2>&1 && dirname $$(dirname $$(readlink -f $$(command -v pyenv)))))
PYTHON312 ?= $(shell for candidate in python3.12 $(wildcard $(PYENV_HOME)/versions/3.12*/bin/python3.12); do \
                 "$$candidate" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null \
                 && { command -v "$$candidate"; break; }; done)

export PYTHONPATH := $(CURDIR)

# step name, command: runs it and prints its time
timed = start=$$SECONDS; $(2); status=$$?; echo "==== $(1) took $$((SECONDS - start)) s"; exit $$status

# configuration name: signoff run with its arguments, then the specification
# table that the run left, and signoff's exit status
signoff_run = (status=0; signoff run signoff/$(1).toml $(2) || status=$$?; \
              table=build/signoff/$(1)/spec/table.md; \
              if [ -f $$table ]; then echo; echo "$$table"; cat $$table; \
              else echo "signoff left no $$table"; fi; exit $$status)

# BUILT=1 uses the cells already built in this run instead of building them again
BUILD_STEP := $(if $(BUILT),,cells)

# cells that signoff/primitives.toml can leave out, and those left out
SIGNOFF_CELLS := $(filter-out none,$(basename $(notdir $(wildcard signoff/primitives/*.toml))))
SIGNOFF_SCOPE := $(foreach cell,$(filter-out $(CELLS),$(SIGNOFF_CELLS)),-D $(cell)=none)

# A sign-off file without its design would drop the cell from the sign-off
# through -D CELL=none, so the build stops instead.
UNDESIGNED := $(filter-out $(ALL_CELLS),$(SIGNOFF_CELLS))
ifneq ($(UNDESIGNED),)
$(error $(foreach cell,$(UNDESIGNED),signoff/primitives/$(cell).toml has no designs/$(cell).toml;) restore the design file or remove the sign-off file)
endif

# signoff refuses an analog configuration without a [[spec]] row, so cells
# that have none (guard_ring) are run without the spec check, which makes
# the verdict PARTIAL
ROW_CELLS     := $(basename $(notdir $(shell grep -l '^\[\[spec\]\]' signoff/primitives/*.toml)))
SIGNOFF_ONLY  := $(if $(filter $(CELLS),$(ROW_CELLS)),,--only lock,drc,lvs,pex,faults)

# blocks that the layout checks take, beside CELLS
CHECK_BLOCKS ?= $(BLOCKS)

.PHONY: all tools cells blocks vga compression-full compare-magic pex $(CELLS:%=pex-%) $(BLOCKS:%=pex-%) signoff pictures test \
        pytest clean check-rings check-current

all: tools
	@$(MAKE) --no-print-directory signoff

# ---------------------------------------------------------------- environment

tools:
	@PYTHON312="$(PYTHON312)" .ci/tools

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

# the blocks' layouts and netlists, from designs/BLOCK.toml
blocks: $(VENV)/stamp
	$(PYTHON) -m sg13rf.build $(BLOCKS)

pictures: $(BUILD_STEP) $(VENV)/stamp
	$(PYTHON) -m sg13rf.views.pictures $(CELLS)

# ---------------------------------------------------------------- own extraction

JOBS ?= 2

pex: $(BUILD_STEP) $(PEX_VENV)/stamp
	@$(MAKE) --no-print-directory -j$(JOBS) $(CELLS:%=pex-%)

$(CELLS:%=pex-%) $(BLOCKS:%=pex-%): pex-%: $(PEX_VENV)/stamp
	$(PYTHON) -m sg13rf.pex $*

# ---------------------------------------------------------------- own checks

check-rings: $(BUILD_STEP)
	$(PYTHON) -m sg13rf.checks.rings $(CELLS:%=build/gds/%.gds) $(CHECK_BLOCKS:%=build/gds/%.gds)

# numpy's BLAS would take every core for the small solves of the check
check-current: $(BUILD_STEP)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m sg13rf.checks.current --jobs $(JOBS) $(CELLS) $(CHECK_BLOCKS)

# ---------------------------------------------------------------- sign-off

signoff: pex
	@$(call signoff_run,primitives,$(SIGNOFF_SCOPE) $(SIGNOFF_ONLY))

# the VGA on its own extraction, every row at every corner and its faults
vga: tools blocks
	@$(MAKE) --no-print-directory pex-vga
	@$(call signoff_run,vga)

# The 13-power compression sweep of the datasheet, at every corner. No row
# reads it, so signoff run leaves it out and CI runs the short sweep.
compression-full: tools blocks
	@$(MAKE) --no-print-directory pex-vga
	signoff sim signoff/vga.toml compression_full

# the .ac and .op benches at tt on Magic's netlist, for the comparison in doc/vga.rst
compare-magic: tools blocks
	signoff sim signoff/vga_magic.toml codes --corner tt
	signoff sim signoff/vga_magic.toml op --corner tt

# ---------------------------------------------------------------- tests

pytest: $(VENV)/stamp
	$(PYTHON) -m pytest tests -q

# every cell is built once, and the later steps use those files
test: $(VENV)/stamp $(PEX_VENV)/stamp
	@$(call timed,cells,$(MAKE) --no-print-directory cells blocks CELLS="$(ALL_CELLS)")
	@$(call timed,pex,$(MAKE) --no-print-directory pex CELLS="$(ALL_CELLS)" BUILT=1)
	@$(call timed,pex vga,$(MAKE) --no-print-directory $(BLOCKS:%=pex-%))
	@$(call timed,pytest,$(MAKE) --no-print-directory pytest)
	@$(call timed,check-rings,$(MAKE) --no-print-directory check-rings CELLS="$(ALL_CELLS)" BUILT=1)
	@$(call timed,check-current,$(MAKE) --no-print-directory check-current CELLS="$(ALL_CELLS)" BUILT=1)
	@failed=0; \
	for config in primitives vga; do \
	    ( $(call timed,signoff $$config,$(call signoff_run,$$config)) ) || failed=1; \
	done; \
	exit $$failed

clean:
	rm -rf build spec
