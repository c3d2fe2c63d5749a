# housnap build and test

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIG := signoff/housnap.toml
ARRAY_CONFIG := signoff/sample_array.toml
ARRAY_GDS := build/layout/sample_array.gds
ARRAY_EXTRACTED := build/extracted/sample_array.spice
# The kit's KLayout folder, whose autorun macros register its PCell library SG13_dev
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all build logic flow layout layout-png requirements test unit rules coupling signoff signoff-array capture crossings mismatch-seeds model-plots model-params datasheet-runs datasheet-tables clean

all: build

build: logic layout flow

logic: build/logic/housnap_cosim.vvp

build/logic/housnap_cosim.vvp: logic/housnap_clock_gate.sv logic/housnap_control.sv benches/housnap_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The control through the stock flow, routed at the kit's slow and fast stdcell corners
FLOW_DONE := build/flow/flow.done
FLOW_CORES ?= $(shell nproc)

flow: $(FLOW_DONE)

$(FLOW_DONE): logic/housnap_control.sv $(wildcard flow/*)
	NUM_CORES=$(FLOW_CORES) bash flow/run.sh build/flow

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

# Every configuration in signoff/, each into its own log, printed whole when all have ended. The runs follow the
# machine's cores. The macro's run takes three simulations for every two cores. signoff gives each planted fault an
# equal share of the run's cores, so on eight cores each of the macro's four faults takes three, one for each corner
# of the bench that it reruns (with one a core they took two rounds: doc/failures.rst). The drawn array and the
# converter blocks run one after another beside it on a quarter of the cores, rounded up. Each bench that runs for
# minutes allows 60 of them (signoff/housnap.toml), three times the longest run's 20 beside the others on eight
# cores.
# The macro's flow and power benches make the routed control themselves (scripts/flow.py, built), so the flow
# overlaps the macro's simulations.
SIGNOFF_LOGS := build/signoff-logs
CORES ?= $(shell nproc)
MACRO_JOBS := $(shell echo $$(( $(CORES) * 3 / 2 )))
SIDE_JOBS := $(shell echo $$(( ($(CORES) + 3) / 4 )))
BLOCK_NAMES := $(filter-out $(basename $(notdir $(CONFIG) $(ARRAY_CONFIG))),$(basename $(notdir \
  $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))))

signoff: logic layout
	mkdir -p $(SIGNOFF_LOGS)
	rm -f $(SIGNOFF_LOGS)/*.rc
	( $(SIGNOFF) run -j $(MACRO_JOBS) $(CONFIG) > $(SIGNOFF_LOGS)/housnap.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/housnap.rc ) & \
	( for name in sample_array $(BLOCK_NAMES); do \
	    $(SIGNOFF) run -j $(SIDE_JOBS) signoff/$$name.toml > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc; \
	  done ) & \
	wait
	status=0; for name in sample_array $(BLOCK_NAMES) housnap; do \
	  echo "== signoff run signoff/$$name.toml"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

test: requirements logic layout unit rules signoff

capture: requirements build
	$(SIGNOFF) sim $(CONFIG) capture --corner tt --samples 0
	$(PYTHON) -m scripts.show_capture build/signoff/housnap.sim.capture/spec/capture/tt

# doc/transfer.png and doc/inl.png were made by this recipe (make model-plots): the linearity bench at tt,
# slow_cold and fast_hot, then scripts/model_plots.py on the three runs.
MODEL_PLOTS := build/model_plots
MODEL_CORNERS := tt slow_cold fast_hot

model-plots: requirements
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) linearity --corner $$corner --out $(MODEL_PLOTS)/$$corner -j 1 || exit 1; \
	done
	$(PYTHON) -m scripts.model_plots --runs $(MODEL_PLOTS) $(MODEL_CORNERS)

# model/housnap_tt.params, the model's parameters for the logic bench, was written by this recipe (make model-params):
# the model's block runs at tt with IREF trimmed at 27 C and the nominal reset level, as the linearity bench runs them.
MODEL_PARAMS := build/model_params

model-params: requirements layout
	$(SIGNOFF) sim benches/model.toml model_params --corner tt -j 1 --out $(MODEL_PARAMS)
	cp $(MODEL_PARAMS)/spec/model_params/tt/model.params model/housnap_tt.params

# Each block's shortest bench at the crossings that no locked corner has, three simulations at a time.
# The settle deck runs apart from the converter and interface blocks, since it takes a whole core for longer.
CROSSINGS := build/crossings
CROSSING_SETS := x1 x2 x3 x4
x1_CONFIG := $(CONFIG)
x1_AT := --corner slow_cold --at vdd=3.6
x1_VDDL := 1.08
x2_CONFIG := $(CONFIG)
x2_AT := --corner fast_hot --at vdd=3.0
x2_VDDL := 1.32
x3_CONFIG := benches/crossings.toml
x3_AT := --corner fast_wcs --at vdd=3.0
x3_VDDL := 1.32
x4_CONFIG := benches/crossings.toml
x4_AT := --corner slow_bcs --at vdd=3.0
x4_VDDL := 1.08

crossings:
	mkdir -p $(CROSSINGS)
	status=0; $(MAKE) -k -j3 $(foreach set,$(CROSSING_SETS),crossing-$(set)-settle crossing-$(set)-blocks) || status=$$?; \
	for set in $(CROSSING_SETS); do for part in settle blocks; do \
	  echo "== $$set $$part"; cat $(CROSSINGS)/$${set}_$$part/spec/table.md || status=1; \
	done; done; exit $$status

crossing-%-settle:
	$(SIGNOFF) sim $($*_CONFIG) settle $($*_AT) --at vddl=$($*_VDDL) -j 1 --out $(CROSSINGS)/$*_settle > $(CROSSINGS)/$*_settle.log 2>&1 || (cat $(CROSSINGS)/$*_settle.log; false)

crossing-%-blocks:
	$(SIGNOFF) sim $($*_CONFIG) mux ramp comparator shifter $($*_AT) --at vddl=$($*_VDDL) -j 1 --out $(CROSSINGS)/$*_blocks > $(CROSSINGS)/$*_blocks.log 2>&1 || (cat $(CROSSINGS)/$*_blocks.log; false)

# cell_mismatch over twenty fixed seeds at tt on the extracted array (make mismatch-seeds), beside the five that
# CI runs; not in CI, since it takes about 20 minutes on four cores.
MISMATCH_SEEDS := 20
MISMATCH_JOBS := 4

mismatch-seeds: requirements layout
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples $(MISMATCH_SEEDS) -j $(MISMATCH_JOBS) --out build/mismatch_seeds

# The aperture delay of each cell and the settling of cell 3 at the three corners, for the datasheet.
# doc/settling.png was made by this recipe (make datasheet-runs), from the extracted sample array.
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt slow_cold fast_hot

datasheet-runs: requirements build
	mkdir -p $(DATASHEET)
	$(MAKE) -j3 $(foreach corner,$(DATASHEET_CORNERS),datasheet-$(corner))
	$(PYTHON) -m scripts.datasheet_plots $(DATASHEET) --png doc/settling.png

# The characteristics table of doc/datasheet.md was written by this recipe (make datasheet-tables RUN_NAME=...),
# from the values of the last signoff run of signoff/housnap.toml.
SIGNOFF_VALUES := build/signoff/housnap/spec/values.csv

datasheet-tables: requirements
	$(PYTHON) -m scripts.datasheet_tables $(SIGNOFF_VALUES) --run "$(RUN_NAME)"

datasheet-%:
	$(SIGNOFF) sim benches/datasheet.toml aperture --corner $* -j 1 --out $(DATASHEET)/$* > $(DATASHEET)/$*.log 2>&1 || (cat $(DATASHEET)/$*.log; false)

clean:
	rm -rf build
