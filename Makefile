# housnap build and test

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIG := signoff/housnap.toml
ARRAY_CONFIG := signoff/sample_array.toml
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ARRAY_GDS := build/layout/sample_array.gds
ARRAY_EXTRACTED := build/extracted/sample_array.spice
# The kit's KLayout folder, whose autorun macros register its PCell library SG13_dev
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all build logic layout layout-png requirements test unit rules coupling signoff signoff-array capture clean

all: build

build: logic layout

logic: build/logic/housnap_cosim.vvp build/logic/housnap_control.spice

build/logic/housnap_cosim.vvp: logic/housnap_control.sv benches/housnap_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/housnap_control.json: logic/housnap_control.sv scripts/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/housnap_control.spice: build/logic/housnap_control.json scripts/netlist_spice.py
	$(PYTHON) -m scripts.netlist_spice $< $(STDCELL_SPICE) housnap_control $@

# The drawn sample array. The script takes seconds, so it runs every time.
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) SAMPLE_ARRAY_GDS=$(ARRAY_GDS) $(KLAYOUT) -zz -r layout/sample_array.py

# doc/sample_array_layout.png, the picture of the drawn array, was made by this recipe (make layout-png):
# klayout -zz with layout/png.py, a LayoutView of build/layout/sample_array.gds in the kit's colours.
layout-png: layout
	$(KLAYOUT) -zz -rd gds=$(ARRAY_GDS) -rd png=doc/sample_array_layout.png -r layout/png.py

requirements:
	$(PYTHON) -m pip install --quiet -r requirements.txt

unit: requirements
	$(PYTHON) -m pytest -q tests

rules: requirements layout
	$(PYTHON) scripts/rules.py $(ARRAY_GDS) sample_array

coupling: requirements layout
	$(SIGNOFF) extract $(ARRAY_CONFIG) sample_array
	$(PYTHON) scripts/coupling.py $(ARRAY_EXTRACTED)

# DRC, LVS, extraction and the settling row of the drawn array at three corners
signoff-array: layout
	$(SIGNOFF) run $(ARRAY_CONFIG)

# Every configuration in signoff/, the whole macro last
signoff: build signoff-array
	$(SIGNOFF) run $(CONFIG)

test: requirements build unit rules signoff

capture: requirements build
	$(SIGNOFF) sim $(CONFIG) capture --corner tt --samples 0
	$(PYTHON) -m scripts.show_capture build/signoff/housnap.sim.capture/spec/capture/tt

clean:
	rm -rf build
