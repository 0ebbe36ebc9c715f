PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INPUTS := 0.0754395,0.2819824,0.4680176,0.6569824,0.7492676,0.8913574,1.1242676,1.4245605

.PHONY: all sar layout convert test pytest logic signoff runs crossings clean

all: convert

# sar logic: synthesis and transistor netlist
sar: build/spice/imasar_sar.spice

build/synth/imasar_sar.json: rtl/imasar_sar.sv scripts/sar_synth.ys
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -s scripts/sar_synth.ys

build/spice/imasar_sar.spice: build/synth/imasar_sar.json scripts/sar_spice.py
	mkdir -p build/spice
	$(PYTHON) scripts/sar_spice.py $< $@

# drawn cells, each written by its own klayout.db script
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/imasar_*.py))
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# the eight inputs at tt on transistors
convert: sar
	$(SIGNOFF) sim signoff/imasar.toml convert --corner tt --at vin=$(INPUTS)
	$(PYTHON) scripts/convert_table.py build/signoff/imasar.sim.convert/spec

test: sar layout pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

# rtl and gate-level runs of the sar testbench; both print their failure counts
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
logic: sar
	$(PYTHON) benches/logic.py
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $(HD_VERILOG) -o build/synth/imasar_sar_gates.vvp \
	  tb/imasar_sar_tb.sv build/synth/imasar_sar.v $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/synth/imasar_sar_gates.vvp | grep -E "^(failures|unknown_outputs) = "

signoff: sar layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# design runs outside ci, results in doc/design_notes.rst
runs: sar
	for bench in comparator_op latch_resolve plate_settling clockgen_timing; do \
	  for corner in tt ss_cold; do $(SIGNOFF) sim runs/imasar_runs.toml $$bench --corner $$corner; done; done

# each block's shortest bench at the crossings that the ranges allow, and convert at the ends of the range
CROSSINGS := ff_low_hot ss_high_cold ss_cold_rc_low ff_hot_rc_high
crossings: sar
	for bench in comparator_op latch_resolve plate_settling clockgen_timing hold_droop reset_injection noise boundary; do \
	  for corner in $(CROSSINGS); do $(SIGNOFF) sim runs/imasar_runs.toml $$bench --corner $$corner || exit 1; done; done
	$(SIGNOFF) sim runs/imasar_runs.toml convert --corner tt --at vin=0,1.5
	$(PYTHON) scripts/convert_table.py build/signoff/imasar_runs.sim.convert/spec

clean:
	rm -rf build
