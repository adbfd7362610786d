# ----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of bucvtc
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RAMP    := build/signoff/bucvtc.sim.ramp/spec/ramp/tt

.PHONY: setup rtl flow logic logic-bench layout layout-plot test unit signoff ramp corners crossings model-corners model-mismatch clean

setup:
	bash scripts/setup.sh

build/rtl/bucvtc_control.vvp: rtl/bucvtc_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/bucvtc_control.vvp

# ---- OpenROAD flow of the logic ---------------------------------------------------
FLOW_RESULTS := build/flow/results/sky130hd/bucvtc_control/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final_cells.v
FLOW_INPUTS  := rtl/bucvtc_control.sv flow/config.mk flow/constraint.sdc flow/final_netlist.tcl scripts/flow.sh

$(FLOW_NETLIST): $(FLOW_INPUTS)
	bash scripts/flow.sh

flow: $(FLOW_NETLIST)

# ---- routed logic as kit cells, for the power bench ----------------------------------
# Clock-tree, hold, port and decap cells stay in, since they draw power.
# logic_spice.py drops the cells whose kit netlist holds no device (fill, tap).
# The Liberty gives it the cells' pin directions, for the open outputs.
build/logic/bucvtc_control.spice: $(FLOW_NETLIST) scripts/logic_spice.py
	mkdir -p build/logic
	yosys -q -l build/logic/read.log -p "read_liberty -lib $(LIBERTY); read_verilog $<; \
	  write_json build/logic/bucvtc_control.json"
	$(PYTHON) scripts/logic_spice.py build/logic/bucvtc_control.json $@

logic: build/logic/bucvtc_control.spice

# ---- logic in Icarus: testbench against the model, reset test --------------------
logic-bench: setup
	$(PYTHON) -m bucvtc.logic

# ---- drawn VTC core ----------------------------------------------------------------
CORE_CELLS := cells/vtc_core.spice cells/starved_fall.spice cells/rise_path.spice cells/pulse_former.spice

build/gds/vtc_core.gds: scripts/draw_vtc_core.py $(CORE_CELLS)
	$(PYTHON) scripts/draw_vtc_core.py --out $@

layout: build/gds/vtc_core.gds

# Committed plot; remade by hand after a layout change
layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/gds/vtc_core.gds doc/vtc_core_layout.png

# ---- tests: unit tests, then sign-off of every configuration -----------------
unit: setup rtl
	$(PYTHON) -m pytest -q tests

# The drawn core's sign-off needs only the layout, so it runs while the flow
# builds the logic netlist that the converter's power bench needs. The unit
# tests run beside both.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

test: setup
	$(MAKE) --no-print-directory -j4 unit $(SIGNOFF_RUNS)
	bash scripts/signoff_report.sh $(CONFIGS)

signoff: setup
	$(MAKE) --no-print-directory -j4 $(SIGNOFF_RUNS)
	bash scripts/signoff_report.sh $(CONFIGS)

signoff-%: layout
	bash scripts/signoff_one.sh signoff/$*.toml

signoff-bucvtc: rtl logic

# ---- main job: the rail ramp at tt -------------------------------------------
# signoff sim exits non-zero on a missed row, so its status is reported and
# the plot is still made. Progress is followed in the bench's own log.
ramp: setup rtl layout
	rm -rf build/signoff/bucvtc.sim.ramp
	mkdir -p build
	@$(SIGNOFF) sim signoff/bucvtc.toml ramp --corner tt --samples 0 > build/ramp_sim.log 2>&1 & sim=$$!; \
	  until [ -e $(RAMP)/command.log ] || ! kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	  tail -n +1 -F --pid=$$sim $(RAMP)/command.log 2>/dev/null | grep --line-buffered '^ramp:'; \
	  wait $$sim; status=$$?; \
	  cat build/ramp_sim.log; \
	  echo "signoff sim exit status $$status (non-zero when a row is missed)"
	$(PYTHON) scripts/plot_ramp.py $(RAMP)/ramp/ramp_codes.csv doc/ramp_tt.png

# ---- longer sweeps, recorded by hand -------------------------------------------
corners: setup rtl layout
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/bucvtc.toml vtc --corner $$corner --samples 0; \
	done

# Python model at every corner, and its transfer over 30 mismatch samples of
# its block decks at tt. The tables go to doc/model_corners.rst and
# doc/model_mismatch.rst for the datasheet, and to build/model_*.csv.
RECORD_CORES ?=
model-corners: setup rtl layout
	$(PYTHON) scripts/model_records.py corners $(if $(RECORD_CORES),--cores $(RECORD_CORES))

model-mismatch: setup rtl layout
	$(PYTHON) scripts/model_records.py mismatch --samples 30 $(if $(RECORD_CORES),--cores $(RECORD_CORES))

# Short block benches at the range crossings; results go to the design notes
crossings: setup rtl layout
	bash scripts/crossings.sh

clean:
	rm -rf build
