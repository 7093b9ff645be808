# hatch-sizer: cells, views and sign-off of the HatchSite library

PYTHON_BASE ?= python3.11
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/hatch.toml
CELLS ?=

.PHONY: all setup cells loop plans plansdoc extract char libs libviews kitlibs kitviews kit kitchar block views picture unit signoff checked kitchecked test clean

all: cells signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.installed

DRAWN := tap_1 inv_1 tgff_1 acff_1 acssff_1
FLOPS := tgff_1 acff_1 acssff_1
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_2 sg13g2_dfrbpq_1 sg13g2_dfrbp_1

# views of every drawn cell under build/
cells: setup
	$(PYTHON) -m hatch_sizer build $(CELLS)

# every vector of each flop's list (cells/<flop>/space.toml) drawn in its own root under build/plans/ and
# put through signoff run --only drc,lvs; the widths table and picture of doc/flops.rst come from it
plans: setup
	$(PYTHON) -m hatch_sizer.plans --jobs $(shell nproc)

# CI's share of the loop: the committed vector of every flop through the loop's evaluator (log in
# build/loop/, which the rerun bench reads), and the all-least and all-greatest vectors of each plan
loop: setup
	$(PYTHON) -m hatch_sizer.loop evaluate $(FLOPS) --workers $(shell nproc)
	$(PYTHON) -m hatch_sizer.plans $(FLOPS) --only all_least,all_greatest --jobs $(shell nproc)

plansdoc:
	$(PYTHON) -m hatch_sizer.plans acff_1 acssff_1 tgff_1 --doc doc/flops.rst --picture doc/img/acff_1_least_greatest.png

# netlists with parasitics, the only ones that are characterised
extract: cells
	signoff extract $(CONFIG) $(DRAWN)
	signoff extract signoff/kit.toml $(KIT_CELLS)

# characterisation at tt and ss, then the Liberty of each corner and the models from lib/hatch_tt.lib
char: extract
	$(PYTHON) -m hatch_sizer.characterise --jobs $(shell nproc)

libs: char
	$(PYTHON) -m hatch_sizer.characterise.liberty --corner tt build/lib/hatch_tt.lib
	$(PYTHON) -m hatch_sizer.characterise.liberty --corner ss build/lib/hatch_ss.lib
	$(PYTHON) -m hatch_sizer.characterise.verilog --lib lib/hatch_tt.lib build/verilog

# copy the built Liberty over lib/, then write the models and the results table of doc/characterisation.rst from it
libviews: libs
	mkdir -p lib
	cp build/lib/hatch_tt.lib build/lib/hatch_ss.lib lib/
	$(PYTHON) -m hatch_sizer.characterise.verilog --lib lib/hatch_tt.lib verilog
	$(PYTHON) -m hatch_sizer.characterise.table doc/characterisation.rst

# the kit's reference cells through our own characteriser, judged against the kit's Liberty (signoff/kit.toml)
kitlibs: extract
	$(PYTHON) -m hatch_sizer.characterise --kit --jobs $(shell nproc)

kitviews: kitlibs
	cp build/lib/kit_tt.lib build/lib/kit_ss.lib lib/

kit: kitlibs
	signoff run signoff/kit.toml

# also copy the built Tcl, CDL and LEF over the committed views
views: setup
	$(PYTHON) -m hatch_sizer build --views $(CELLS)

picture: cells
	$(PYTHON) -m hatch_sizer.picture doc/img/row_inv_1_tap_1.png

# place and route hatch_block in build/block/ (doc/block.rst)
block: cells
	$(PYTHON) -m hatch_sizer.block run

# some tests compare the characterisation of the current netlists with plain decks
unit: libs
	$(PYTHON) -m pytest -q tests

# OPEN is accepted while every failing item is listed in signoff/pending; FAIL and ERROR stop here
signoff: libs block loop
	signoff run $(CONFIG)

# CI, with make -j: the unit tests run once the whole sign-off run is done (their flops fixture takes
# that run's flops bench). The kit's characterisation starts as soon as the kit cells are extracted,
# beside the rest, and writes outside the project (KIT_RUNS), because the faults check of signoff run
# copies the project and its build while it runs. After that run its JSON comes into build/char/kit/
# and the Liberty is written from there, so that its header names the same sources as make kitlibs.
# The characteriser empties its worker folders and writes every JSON afresh, so KIT_RUNS is never removed.
KIT_RUNS ?= $(or $(TMPDIR),/tmp)/hatch-kit-$(shell printf '%s' '$(CURDIR)' | cksum | cut -d' ' -f1)
KIT_LIST := $(shell echo $(KIT_CELLS) | tr ' ' ,)

checked: signoff
	$(PYTHON) -m pytest -q tests

kitchar: extract
	$(PYTHON) -m hatch_sizer.characterise --kit --jobs $(shell nproc) --out $(KIT_RUNS)/char --libs $(KIT_RUNS)/lib

kitchecked: signoff kitchar
	rm -rf build/char/kit
	mkdir -p build/char
	cp -r $(KIT_RUNS)/char build/char/kit
	$(PYTHON) -m hatch_sizer.characterise.liberty --corner tt --char build/char/kit --cells $(KIT_LIST) --prefix kit
	$(PYTHON) -m hatch_sizer.characterise.liberty --corner ss --char build/char/kit --cells $(KIT_LIST) --prefix kit
	signoff run signoff/kit.toml

# grep exits 1 when no row is left, which is not an error, and 2 when the list is missing
test: checked kitchecked
	@echo "open items (signoff/pending):"
	@status=0; grep -vE '^\s*(#|$$)' signoff/pending || status=$$?; \
	if [ $$status -eq 1 ]; then echo none; else exit $$status; fi

clean:
	rm -rf build
