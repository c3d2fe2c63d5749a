# housnap build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/housnap.toml
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ARRAY_GDS := build/layout/sample_array.gds
ARRAY_EXTRACTED := build/extracted/sample_array.spice

.PHONY: all build logic layout requirements test unit rules coupling signoff capture clean

all: build

build: logic

logic: build/logic/housnap_cosim.vvp build/logic/housnap_control.spice

build/logic/housnap_cosim.vvp: logic/housnap_control.sv benches/housnap_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/housnap_control.json: logic/housnap_control.sv scripts/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/housnap_control.spice: build/logic/housnap_control.json scripts/netlist_spice.py
	$(PYTHON) -m scripts.netlist_spice $< $(STDCELL_SPICE) housnap_control $@

requirements:
	$(PYTHON) -m pip install --quiet -r requirements.txt

unit: requirements
	$(PYTHON) -m pytest -q tests

# Empty until the sample array's layout script is added
layout:

rules: requirements layout
	$(PYTHON) scripts/rules.py $(ARRAY_GDS) sample_array

coupling: requirements layout
	$(SIGNOFF) extract signoff/sample_array.toml sample_array
	$(PYTHON) scripts/coupling.py $(ARRAY_EXTRACTED)

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: requirements build unit rules signoff

capture: requirements build
	$(SIGNOFF) sim $(CONFIG) capture --corner tt --samples 0
	$(PYTHON) -m scripts.show_capture build/signoff/housnap.sim.capture/spec/capture/tt

clean:
	rm -rf build
