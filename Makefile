# ==============================================================================
# Makefile                    Husmo build, benches and tests
# ==============================================================================
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := linearity fullscale supply function

.PHONY: all tables decks gds rules typical bench test pytest signoff pending plots clean

all: tables decks

# ------------------------------------------------------------------------------
# Generated inputs
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) -m husmo.gmid make

decks:
	$(PYTHON) scripts/function_deck.py

gds:
	$(PYTHON) scripts/layout.py build/gds

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
typical: decks
	@for bench in $(TYPICAL); do signoff sim signoff/husmo.toml $$bench --corner tt || exit 1; done

bench: decks
	signoff sim signoff/husmo.toml $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest rules signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

rules: gds
	$(PYTHON) scripts/rules.py build/gds/husmo_ladder.gds build/gds/husmo_drivers.gds

signoff: decks gds
	@git diff --quiet -- benches/function.sp || { echo "benches/function.sp differs from scripts/function_deck.py"; exit 1; }
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
