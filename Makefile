PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk

.PHONY: all build cells unit-test conversion cal test

all: build

build: ctrl-vvp

# netlists typed out by scripts
cells:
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
