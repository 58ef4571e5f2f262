# FULCRA: simulation, tables, trim and tests
# signoff must be on PATH; the venv (made by .ci/run) comes first so that the
# command benches find numpy.

VENV ?= .venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON := python3
CONFIG := signoff/fulcra.toml
CORNERS := typ ss_cold ff_hot
CORNER ?= typ

.PHONY: sim tables trim test pytest signoff pending check-corner

check-corner:
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
		echo "unknown corner '$(CORNER)'; corners: $(CORNERS)" >&2; exit 2; fi

# whole IP powered up at one corner
sim: check-corner
	signoff sim $(CONFIG) function --corner $(CORNER)

# gm/ID, current density and npn13G2 VBE tables at the three corners
tables:
	$(PYTHON) -m fulcra.tables build/tables

# R2 and R4 codes with the trimmed VREF and IOUT, at 27 C
trim: check-corner
	signoff sim $(CONFIG) trim --corner $(CORNER)

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
