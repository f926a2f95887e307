PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk

.PHONY: all build cells layout layout-png unit-test conversion cal test crossings

all: build

build: ctrl-vvp layout build/ptat_core_schematic.spice build/rgc_probe_core.spice

# the drawn blocks, by magic in batch with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := ptat_core startup out_mirror

layout: $(LAYOUTS:%=build/gds/%.gds)

# the committed pictures of the layouts, through KLayout's python module
PYTHON_EXE ?= python3

layout-png: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# rgc_loop's probe copy, from the core's extracted netlist
build/rgc_probe_core.spice: build/gds/ptat_core.gds scripts/gen_rgc_probe.py
	$(SIGNOFF) extract signoff/ptat_core.toml ptat_core
	$(PYTHON) scripts/gen_rgc_probe.py build/extracted/ptat_core.spice $@

# the mismatch bench's copy of the schematic core, under another name so that no extraction replaces it
build/ptat_core_schematic.spice: cells/ptat_core.spice
	@mkdir -p build
	sed -e 's/^\.subckt ptat_core /.subckt ptat_core_schematic /' -e 's/^\.ends ptat_core$$/.ends ptat_core_schematic/' $< > $@
	@grep -q '^\.ends ptat_core_schematic$$' $@

build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }

# netlists typed out by scripts
cells:
	$(PYTHON) scripts/gen_ptat_core.py
	$(PYTHON) scripts/gen_out_mirror.py

unit-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# one whole-circuit conversion at typical, printed as a reading
conversion: build
	$(SIGNOFF) sim signoff/skotem.toml top_tt --corner tt

# fixed calibration curves, from the thermal bench at typical
cal: build
	-$(SIGNOFF) sim signoff/skotem.toml thermal --corner tt --out build/cal
	$(PYTHON) benches/thermal_post.py --dir build/cal/spec/thermal/tt --write-cal cal/thermal_tt.csv

test: build
	@bash scripts/run_tests.sh $(CONFIGS)

# each block's shortest bench at the crossing corners, outside CI (make -j3 crossings)
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low tt_cap_high tt_cap_low
CROSSING_BENCHES := linesens rgc_loop startup startup_hold osc_block thermal
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)-$(corner).log))

crossings: build $(CROSSING_RUNS)

build/crossings/%.log:
	@mkdir -p build/crossings
	-$(SIGNOFF) sim crossings/skotem_crossings.toml $(firstword $(subst -, ,$*)) --samples 0 \
	  --corner $(lastword $(subst -, ,$*)) --out build/crossings/$* > $@ 2>&1

# the controller through the stock OpenROAD flow, with its figures
.PHONY: flow

flow:
	bash scripts/flow.sh

# controller logic bench and reset test on the real-number model, both figures must be 0
.PHONY: logic-tb

logic-tb:
	@mkdir -p build/logic
	@bash benches/logic_tb.sh > build/logic/figures.txt; status=$$?; cat build/logic/figures.txt; test $$status -eq 0
	@grep -qx "failures = 0" build/logic/figures.txt && grep -qx "unknown_outputs = 0" build/logic/figures.txt

# long records of the real-number model at every corner (make -j3 model-records), about 10 minutes a corner
RECORD_CORNERS := tt ss_cold ff_hot
.PHONY: model-records datasheet-plots datasheet-table

model-records: build $(RECORD_CORNERS:%=build/records/%.log)
	$(PYTHON) scripts/model_records.py --runs build/records --corners $(RECORD_CORNERS) | tee build/records/summary.txt

build/records/%.log: build
	@mkdir -p build/records
	$(SIGNOFF) sim signoff/skotem.toml model --corner $* --out build/records/$* > $@ 2>&1 || { tail $@; rm $@; exit 1; }

# the datasheet's curves and table of rows from the run folders of a sign-off run (plots need matplotlib)
SIGNOFF_RUNS ?= build/signoff

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --spec $(SIGNOFF_RUNS)/skotem/spec --out doc

datasheet-table:
	$(PYTHON) scripts/datasheet_table.py --runs $(SIGNOFF_RUNS) --run-name "$(RUN_NAME)"
