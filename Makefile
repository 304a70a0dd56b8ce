# ---------------------------------------------------------------------------
# Makefile : build and test of the solref cells
# ---------------------------------------------------------------------------

PYTHON       ?= python3
VENV         := .venv
VENV_PYTHON  := $(VENV)/bin/python
SHARED       ?= ../shared
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT      := KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz

CELLS        := solref_pair solref_mirror solref_rnet solref_trim_r2 solref_trim_r4 solref_amp solref_start solref_cc solref_vref
LAID_OUT     := solref_pair solref_mirror solref_rnet solref_trim_r2 solref_trim_r4 solref_amp solref_start solref_cc
NETLISTS     := $(CELLS:%=netlist/%.spice)
LAYOUTS      := $(LAID_OUT:%=build/gds/%.gds)

export PDK_ROOT

.PHONY: all venv netlist layout characterise solve test pytest reproduce signoff lock clean

all: venv netlist layout

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

venv: $(VENV)/done

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	    print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Netlists and layouts
# ---------------------------------------------------------------------------

netlist: $(NETLISTS)

$(NETLISTS) &: design/sizing.toml $(wildcard solref/*.py) $(VENV)/done
	$(VENV_PYTHON) -m solref netlist $(CELLS)

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py $(wildcard layout/*.py) solref/decoder.py design/sizing.toml
	mkdir -p build/gds
	$(KLAYOUT) -r $<

# ---------------------------------------------------------------------------
# Sizing steps, run on purpose only
# ---------------------------------------------------------------------------

characterise: $(VENV)/done
	$(VENV_PYTHON) -m solref characterise

solve: $(VENV)/done
	$(VENV_PYTHON) -m solref solve

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: all
	$(MAKE) pytest
	$(MAKE) signoff

pytest: $(VENV)/done
	$(VENV_PYTHON) -m pytest -q tests

reproduce: $(VENV)/done
	$(VENV_PYTHON) -m pytest -q -m reproduce tests/test_reproduce.py

signoff:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true
	signoff run signoff/solref.toml

# ---------------------------------------------------------------------------
# Locked specification
# ---------------------------------------------------------------------------

lock:
	rsync -rl --exclude pending $(SHARED)/lock/ .
	cp $(SHARED)/lock/signoff/pending signoff/pending
	signoff lock

clean:
	rm -rf build spec
