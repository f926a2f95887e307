PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk

.PHONY: all build cells unit-test conversion cal test crossings

all: build

build: ctrl-vvp

# netlists typed out by scripts
cells:
	$(PYTHON) scripts/gen_ptat_core.py
	$(PYTHON) scripts/gen_out_mirror.py
	$(PYTHON) scripts/gen_rgc_probe.py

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
