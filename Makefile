# cavern-vref
CONFIG := signoff/vref.toml
PYTHON ?= python3
B ?= op
C ?= tt

.PHONY: all setup models layout run test pytest signoff pending sim plots clean

all: run

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

models: build/models/models_resistors_tc.spice

build/models/models_resistors_tc.spice: scripts/xhigh_tc.py
	$(PYTHON) scripts/xhigh_tc.py build/models

# drawn leaves: one klayout.db script a cell, sizes read from ip/CELL.spice
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/vref_*.py)))

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py ip/%.spice layout/common.py
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/$*.py ip/$*.spice $@

# the whole reference at tt, 1.8 V, 27 degC, mid code: VREF's error and the supply current
run: setup models
	signoff sim $(CONFIG) op --corner tt

# what CI runs
test: setup models pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending: rows and parts not met or not built yet ---"
	@cat signoff/pending

# one bench at one corner while designing: make sim B=psrr C=slow_cold
sim: models
	signoff sim $(CONFIG) $(B) --corner $(C)

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-docs.txt
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
