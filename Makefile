# hatch-sizer: cells, views and sign-off of the HatchSite library

PYTHON_BASE ?= python3.11
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/hatch.toml
CELLS ?=

.PHONY: all setup cells views picture unit signoff test clean

all: cells signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# views of every drawn cell under build/
cells: setup
	$(PYTHON) -m hatch_sizer build $(CELLS)

# also copy the built Tcl, CDL and LEF over the committed views
views: setup
	$(PYTHON) -m hatch_sizer build --views $(CELLS)

picture: cells
	$(PYTHON) -m hatch_sizer.picture doc/img/row_inv_1_tap_1.png

unit: setup
	$(PYTHON) -m pytest -q tests

# OPEN is accepted while every failing item is listed in signoff/pending; FAIL and ERROR stop here
signoff: cells
	signoff run $(CONFIG)

test: unit signoff
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
