# Ranzo build, benches and checks

SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/ranzo.toml
CORNER ?= tt

BENCHES := channel selftest offset gain_ratio noise settling stability startup logic review_imbalance review_field

.PHONY: all rtl layout picture test unit rtl-smoke signoff sim sweep crossings flow plots $(BENCHES) clean

all: rtl layout

rtl: build/rtl/ranzo_ctrl.vvp

build/rtl/ranzo_ctrl.vvp: rtl/ranzo_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the drawn adder; LAYOUT_PYTHON needs the klayout module
layout: build/layout/adder.gds

build/layout/adder.gds: layout/adder.py
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/adder.py $@

# the picture in the layout notes
picture: build/layout/adder.gds
	$(LAYOUT_PYTHON) layout/picture.py build/layout/adder.gds doc/adder_layout.png

build/rtl/ctrl_smoke.vvp: rtl/ranzo_ctrl.sv tests/rtl/ctrl_smoke.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

rtl-smoke: build/rtl/ctrl_smoke.vvp
	vvp -n $< | tee build/rtl/ctrl_smoke.log
	grep -q '^1 passed, 0 failed' build/rtl/ctrl_smoke.log

unit:
	$(PYTHON) -m pytest -q tests

test: rtl unit rtl-smoke signoff

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/adder.toml

# the controller through the stock OpenROAD flow, with its sign-off timing
flow:
	$(PYTHON) benches/flow.py build/flow

# the datasheet's plots from signoff run folders, outside CI
plots:
	$(if $(RUN),,$(error make plots needs RUN=FOLDER, one or more signoff run folders))
	$(PYTHON) doc/plots.py $(RUN) $(PLOTS_FLAGS)

# one conversion at the typical corner
sim: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER) --at bfield_mt=10

# transfer curve at the typical corner, outside CI
SWEEP_FIELDS := -19,-14.25,-9.5,-4.75,0,4.75,9.5,14.25,19

sweep: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --at bfield_mt=$(SWEEP_FIELDS)

# each block's short bench at the crossing corners, outside CI, one corner at a time
CROSSINGS := ss_cold_low_rc ff_hot_low_vdd ss_low_rc ff_high_rc tt_cold_high_vdd ff_cold_nominal_rc
CROSSING_BENCHES := startup stability settling gain_ratio

crossings: rtl
	sed 's|signoff/ranzo.limits.toml|benches/crossings.limits.toml|' $(CONFIG) > build/crossings.toml
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim build/crossings.toml $(CROSSING_BENCHES) --corner $$corner > build/crossings_$$corner.log 2>&1; \
		status=$$?; cat build/crossings_$$corner.log; [ $$status -eq 0 ] || exit $$status; \
	done

$(BENCHES): rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
