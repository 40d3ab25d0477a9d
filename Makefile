# ==============================================================================
# Makefile                    Husmo build, benches and tests
# ==============================================================================
PYTHON ?= python3
CORNER ?= tt

.PHONY: tables
tables:
	$(PYTHON) -m husmo.gmid make
