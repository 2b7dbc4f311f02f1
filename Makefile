# cavern-vref
CONFIG := signoff/vref.toml
LAYOUT_CONFIG := signoff/vref_layout.toml
PYTHON ?= python3
B ?= op
C ?= tt

.PHONY: all setup models model layout flow run test pytest signoff pending sim plots docs population sensitivity fresh shapes centring sensitivity-op tc-grid-check dr3 review review-startup review-curv review-crossings clean

all: run

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

models: build/models/models_resistors_tc.spice

# the Verilog-A model, compiled for ngspice
model: build/model/vref.osdi

build/model/vref.osdi: model/vref.va
	@mkdir -p build/model
	openvaf $< -o $@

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
run: setup models layout
	signoff sim $(CONFIG) op --corner tt

# what CI runs
test: setup models model flow pytest signoff pending

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: layout model flow
	signoff run $(CONFIG)
	signoff run $(LAYOUT_CONFIG)

pending:
	@echo "--- signoff/pending: rows and parts not met or not built yet ---"
	@cat signoff/pending

# one bench at one corner while designing: make sim B=psrr C=slow_cold
sim: models model layout
	signoff sim $(CONFIG) $(B) --corner $(C)

# mismatch in one group of devices at a time over the locked seeds (outside CI): each group's sigma of the
# untrimmed error and of the TC after trim, and each sample's curve before and after its trim (tc_shape)
# (make sensitivity SENSITIVITY_GROUPS=rest_bjt,rest_r1r3,rest_trim,rest_mirror: the parts of 'rest')
SENSITIVITY_JOBS ?= 4
SENSITIVITY_GROUPS ?= legs,taps,pair,amp,curv,rest,all
sensitivity: models layout
	$(PYTHON) scripts/sensitivity.py --config runs/tc.toml --bench tc_shape -j $(SENSITIVITY_JOBS) \
		--groups $(SENSITIVITY_GROUPS) --figures untrimmed_err_pct,untrimmed_tc_ppm,tc_ppm
	signoff sim runs/tc.toml tc_shape --corner tt --schematic --samples 0 --out build/sensitivity/nominal

# every die's TC after its own trim on a fresh draw of samples that no other run uses (outside CI): the count
# above 30 and 15 ppm/degC, median, 90th percentile, worst, mean + 3 sigma and VREF's band (scripts/fresh.py)
FRESH_SEED ?= 2026
FRESH_SAMPLES ?= 100
FRESH_JOBS ?= 3
fresh: models layout
	@mkdir -p build
	git describe --always --dirty > build/fresh.commit
	signoff sim runs/tc.toml tc_shape --corner tt --samples $(FRESH_SAMPLES) --seed $(FRESH_SEED) -j $(FRESH_JOBS) \
		--out build/fresh
	$(PYTHON) scripts/fresh.py --samples $(FRESH_SAMPLES)

# each group's shape from the runs of make sensitivity and make fresh: model/shapes.json (generated, committed)
shapes:
	$(PYTHON) scripts/shapes.py

# the same for the untrimmed error alone, from the op bench (minutes)
sensitivity-op: models layout
	$(PYTHON) scripts/sensitivity.py --bench op --figures vref_err_pct

# the tc bench's sweep and its nodeset operating points against operating points from ngspice's own guess on the whole 5 degC grid, one session a corner (outside CI)
tc-grid-check: models layout
	signoff sim runs/tc.toml tc_grid --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/tc_grid_check

# fixed trim codes over temperature, and every code at slow_cold (design review DR3, outside CI)
dr3: models layout
	signoff sim runs/tc.toml tc_code --corner tt,slow_cold,fast_hot --samples 0 --at code=0,15,16,31 -j 6 --out build/dr3_tc
	signoff sim $(CONFIG) codes --corner slow_cold --at temp=27,125 -j 2 --out build/dr3_codes

# the circuit without mismatch at fixed PTAT codes around the trim's: which code gives the least TC (outside CI)
centring: models layout
	signoff sim runs/tc.toml tc_code --corner tt,slow_cold,fast_hot --samples 0 --at code=15,17,18,19 -j 8 \
		--out build/centring

# review runs outside CI: start-up over mismatch, the knee's spread and MNL at +-3 sigma, crossed corners
review: review-startup review-curv review-crossings

review-startup: models layout
	signoff sim runs/startup_mismatch.toml startup -j 3 --out build/review/startup

review-curv: models layout
	$(PYTHON) scripts/review_curv.py --tc -j 2 --out build/review/curv

review-crossings: models layout
	signoff sim runs/crossings.toml amp curv mux startup op loop -j 3 --out build/review/crossings

# trim strategies over 1000 dies of the model, each group's mismatch by its measured shape (outside CI)
POPULATION_JOBS ?= 4
# --no-fresh leaves out the check against make fresh's transistor dies, and the record says so
POPULATION_ARGS ?=
population: models layout model
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/population/model
	$(PYTHON) scripts/population.py --params build/population/model/spec/model/tt/vref_model.json -j $(POPULATION_JOBS) \
		$(POPULATION_ARGS)

# the register through the stock flow on sky130hd at 50 MHz: build/flow
flow:
	bash flow/run.sh

# the generated tables of README.md and docs/datasheet.md from the last sign-off runs
docs:
	$(PYTHON) scripts/docs.py

# datasheet plots from the last sign-off run
plots: setup
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
