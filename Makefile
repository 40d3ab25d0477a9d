# ==============================================================================
# Makefile                    Husmo build, benches and tests
# ==============================================================================
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := linearity fullscale supply function model logic
CROSSING_BENCHES := bias gatebias dumpref ota rail loop fullscale
PLOTS   ?=
RUNS    ?= build/signoff/husmo/spec

.PHONY: all deps tables decks gds rules typical bench model logic reset flow crossings test pytest signoff pending plots area clean

all: tables decks

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
deps: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# Generated inputs
# ------------------------------------------------------------------------------
tables: deps
	$(PYTHON) -m husmo.gmid make

decks: deps
	$(PYTHON) scripts/reg_netlist.py
	$(PYTHON) scripts/function_deck.py
	$(PYTHON) scripts/staircase_deck.py

gds: deps
	$(PYTHON) scripts/layout.py build/gds

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
typical: decks gds
	@for bench in $(TYPICAL); do signoff sim signoff/husmo.toml $$bench --corner tt || exit 1; done

bench: decks
	signoff sim signoff/husmo.toml $(BENCH) --corner $(CORNER)

# The model's three benches at one corner (agreement runs at tt alone).
model: gds
	signoff sim signoff/husmo.toml model --corner $(CORNER) --out build/model/$(CORNER)
	signoff sim signoff/husmo.toml offset --corner $(CORNER) -j 1 --out build/offset/$(CORNER)
	@if [ "$(CORNER)" = tt ]; then signoff sim signoff/husmo.toml agreement --corner tt --out build/agreement/tt; fi

# Code register: Icarus bench, reset test and the stock flow, into build/
logic reset: deps
	$(PYTHON) -m husmo.logic $@ --dir build/$@

flow:
	bash flow/run_flow.sh

# Block benches at every crossing corner, two runs at a time. Not part of
# `make test`, because the configuration lives outside signoff/.
crossings: gds
	@mkdir -p build/crossings
	@failed=""; for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/husmo_crossings.toml $$bench -j 2 --out build/crossings/$$bench \
	        > build/crossings/$$bench.txt 2>&1 || failed="$$failed $$bench"; \
	    cat build/crossings/$$bench.txt; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: a row missed, or a run failed, in$$failed"; exit 1; fi

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest rules signoff pending

pytest: deps
	$(PYTHON) -m pytest -q tests

rules: gds
	$(PYTHON) scripts/rules.py build/gds/husmo_ladder.gds build/gds/husmo_drivers.gds

signoff: decks gds
	@git diff --quiet -- benches/function.sp || { echo "benches/function.sp differs from scripts/function_deck.py"; exit 1; }
	@git diff --quiet -- benches/staircase.sp benches/staircase_ramp.sp || { echo "benches/staircase*.sp differ from scripts/staircase_deck.py"; exit 1; }
	@git diff --quiet -- cells/husmo_reg.spice || { echo "cells/husmo_reg.spice differs from scripts/reg_netlist.py"; exit 1; }
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# PLOTS picks plots and corners (linearity:tt,fast_hot step), RUNS the spec folders
plots: deps
	$(PYTHON) scripts/plots.py $(PLOTS) --runs $(RUNS) $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

area: deps
	$(PYTHON) scripts/area.py

clean:
	rm -rf build
