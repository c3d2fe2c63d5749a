# housnap build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/housnap.toml
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KLAYOUT ?= klayout
# The kit's KLayout folder, whose autorun macros register its PCell library SG13_dev
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all build logic layout layout-png test unit signoff signoff-array capture clean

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
	KLAYOUT_PATH=$(KIT_KLAYOUT) SAMPLE_ARRAY_GDS=build/layout/sample_array.gds $(KLAYOUT) -zz -r layout/sample_array.py

# doc/sample_array_layout.png, the picture of the drawn array, was made by this recipe (make layout-png):
# klayout -zz with layout/png.py, a LayoutView of build/layout/sample_array.gds in the kit's colours.
layout-png: layout
	$(KLAYOUT) -zz -rd gds=build/layout/sample_array.gds -rd png=doc/sample_array_layout.png -r layout/png.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# DRC, LVS, extraction and the settling row of the drawn array at three corners: some 20 minutes
signoff-array: layout
	$(SIGNOFF) run signoff/sample_array.toml

test: build unit signoff

capture: build
	$(SIGNOFF) sim $(CONFIG) capture --corner tt --samples 0
	$(PYTHON) -m scripts.show_capture build/signoff/housnap.sim.capture/spec/capture/tt

clean:
	rm -rf build
