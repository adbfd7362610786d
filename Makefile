# ----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of bucvtc
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup rtl test unit signoff ramp corners clean

setup:
	bash scripts/setup.sh

build/rtl/bucvtc_control.vvp: rtl/bucvtc_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/bucvtc_control.vvp

# ---- tests: unit tests, then sign-off of every configuration -----------------
unit: setup rtl
	$(PYTHON) -m pytest -q tests

test: unit
	bash scripts/signoff_all.sh $(CONFIGS)

signoff: rtl
	bash scripts/signoff_all.sh $(CONFIGS)

# ---- main job: the rail ramp at tt -------------------------------------------
ramp: setup rtl
	$(SIGNOFF) sim signoff/bucvtc.toml ramp --corner tt --samples 0
	$(PYTHON) scripts/plot_ramp.py build/signoff/bucvtc.sim.ramp/spec/ramp/tt/ramp/ramp_codes.csv doc/ramp_tt.png

# ---- longer sweeps, recorded by hand -------------------------------------------
corners: setup rtl
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/bucvtc.toml vtc --corner $$corner --samples 0; \
	done

clean:
	rm -rf build
