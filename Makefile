# fimora -- README's two commands: `make` (set up and build the library) and `make test`.
SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
FIMORA  := $(BIN)/fimora
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   ?= /tmp
JOBS    ?= $(shell nproc)

.PHONY: all setup library rules grid cells check char views reports balance balance-check test clean

all: library

# The virtual environment holds everything fimora imports (klayout from PyPI, not the machine's copy).
$(BIN)/fimora: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

setup: $(BIN)/fimora
	@command -v klayout ngspice magic yosys openroad sta iverilog >/dev/null || \
	  { echo "missing EDA tools: run on a 'chip' machine (see README)"; exit 1; }

build/rules.json: $(BIN)/fimora
	@mkdir -p build
	$(FIMORA) rules > $@.tmp && mv $@.tmp $@

rules: build/rules.json
grid: build/rules.json
	$(FIMORA) grid > build/grid.txt && cat build/grid.txt

# The library: rule values, grid, sizing recomputed and compared with the committed values, every
# cell generated with its views, signed off (kit DRC + LVS, abutment arrays), characterised on its
# extracted netlist at three corners (lib/), and the reports and datasheets made from all that.
library: setup rules grid ratios-check cells check char views reports

cells: setup
	$(FIMORA) cell all

check: setup
	$(FIMORA) check

# Liberty of every cell at typ, slow, fast (one ngspice session per corner, corners in parallel)
char: setup
	$(FIMORA) char --corners typ,slow,fast

# the Verilog models again, their specify delays now read from lib/fimora_typ.lib
views: setup
	$(FIMORA) cell all

# reports/cells.md (SPICE proofs), reports/compare_kit.md, reports/char_kit.md, datasheets
reports: setup
	$(FIMORA) proof --md reports/cells.md
	$(BIN)/python -m fimora.char.compare > /dev/null
	$(BIN)/python -m fimora.char.report
	$(BIN)/python -m fimora.views.datasheet

# kp of the rise = fall cells on their extracted layouts (about an hour: not part of `make`;
# the tests check that the committed kp still gives rise = fall after extraction)
balance: setup
	$(FIMORA) balance --write

balance-check: setup
	$(FIMORA) balance --check

test: setup
	$(BIN)/pytest -n $(JOBS) -q

clean:
	rm -rf build

# --- sizing ---
# Library beta (Wp/Wn) and stage ratio from FO3 sweeps (fimora/sizing.py): `ratios` remakes the
# committed sizing/ratios.json and reports/ratios.md; `ratios-check` recomputes them and fails on any
# difference (tests/test_10_sizing.py runs the same check).
.PHONY: ratios ratios-check
ratios: setup
	$(FIMORA) ratio --fo3 inv,nand2,nor2 --corner typ --range 1.0:2.5:0.05 --write
	$(FIMORA) stage --fo3 buf,and2 --corner typ --range 1.0:4.0:0.25 --tolerance 5 --write

ratios-check: setup
	$(FIMORA) ratio --check
	$(FIMORA) stage --check

# --- block ---
# Issue 7: the tdc32 and dcoctl blocks (fimora block): testbench, synthesis, STA, ORFS, kit
# DRC/LVS into build/block/<design>/<run>/.  block-kit needs only the kit; block also runs the
# fimora run, which needs the cells' views (lib/fimora_typ.lib, lef/, build/cells/).
BLOCKS      ?= tdc32 dcoctl
BLOCK_CORES ?= 2    # faster than 8 for these small blocks (reports/block_flow.md)
.PHONY: block block-kit
block-kit: setup
	@for b in $(BLOCKS); do $(FIMORA) block $$b --run kit --cores $(BLOCK_CORES) || exit 1; done
block: setup
	@for b in $(BLOCKS); do $(FIMORA) block $$b --run both --cores $(BLOCK_CORES) || exit 1; done

# reports/block_<design>.md (+ block_tdc32_taps.png) from the runs' summary.json; a run not done is "not run".
.PHONY: block-report
block-report: setup
	$(BIN)/python -m fimora.block.report $(BLOCKS)

# --- char ---
# Characterisation (fimora char): kit proof cells at typ, and the report comparing them with the
# kit's own Liberty (reports/char_kit.md). Results are cached per cell+corner in build/char/cache.
.PHONY: char-kit char-report
char-kit: setup
	$(FIMORA) char --kit sg13g2_inv_1,sg13g2_buf_4,sg13g2_dfrbp_1 --corners typ

char-report: setup
	$(BIN)/python -m fimora.char.report
