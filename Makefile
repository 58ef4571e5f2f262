# FULCRA: simulation, tables, trim, layout and tests
# signoff must be on PATH. The venv comes first on PATH, so the command benches
# find numpy, and any target that needs it makes it on first use.

VENV ?= .venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON := python3
PACKAGES := numpy scipy matplotlib pytest gdstk
CONFIG := signoff/fulcra.toml
CONFIGS := signoff/brokaw_cell.toml signoff/brokaw_resistors.toml signoff/fulcra.toml
CORNERS := typ ss_cold ff_hot
CORNER ?= typ

.PHONY: sim tables trim model yield datasheet layout test pytest signoff pending check-corner venv crossings

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q $(PACKAGES)

venv: $(VENV)/bin/python

check-corner:
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
		echo "unknown corner '$(CORNER)'; corners: $(CORNERS)" >&2; exit 2; fi

# whole IP powered up at one corner
sim: check-corner venv layout
	signoff sim $(CONFIG) function --corner $(CORNER)

# gm/ID, current density and npn13G2 VBE tables at the three corners
tables: venv
	$(PYTHON) -m fulcra.tables build/tables

# R2 and R4 codes with the trimmed VREF and IOUT, at 27 C
trim: check-corner venv layout
	signoff sim $(CONFIG) trim --corner $(CORNER)

# model fitted from block benches at one corner, compiled, and run against the
# transistors; the model card and curves land in the run folder
model: check-corner venv layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	@echo "model card: build/model/$(CORNER)/spec/model/$(CORNER)/fulcra_model.lib"

# 10,000-draw trim yield on the model, from a whole sign-off run of $(CONFIG)
RUN ?= build/signoff/fulcra
yield: venv
	$(PYTHON) -m fulcra.trim_yield $(RUN) doc

# datasheet from the same sign-off run and its own curves at the three corners
datasheet: venv layout
	$(PYTHON) -m fulcra.datasheet --run $(RUN)

# drawn blocks into build/gds, and the Brokaw cell's extracted netlist with
# the NPNs' self-heating off, as in the schematic
layout: venv
	$(PYTHON) layout/brokaw_cell.py build/gds
	$(PYTHON) layout/brokaw_resistors.py build/gds
	$(EXTRACT)

EXTRACT := signoff extract signoff/brokaw_cell.toml brokaw_cell && \
	$(PYTHON) -m fulcra.extracted build/extracted/brokaw_cell.spice build/extracted/brokaw_cell.selft.spice

test: pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q

# every configuration, whole; the last line of each run is its verdict
signoff: venv layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# each block's shortest bench at the crossing corners, outside CI
CROSSINGS := ss_cold_high ss_hot ff_hot_low ff_cold ss_passives_fast ff_passives_slow
CROSSING_BENCHES := function trim loop vtoi_loop psrr startup line ramps
crossings: venv layout
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim bench/crossings.toml $$bench --corner $$corner \
			--out build/crossings/$$bench.$$corner 2>&1 | head -1; \
	done; done
