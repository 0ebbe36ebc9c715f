PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INPUTS := 0.0754395,0.2819824,0.4680176,0.6569824,0.7492676,0.8913574,1.1242676,1.4245605

.PHONY: all sar layout convert model flow test pytest logic signoff runs edges crossings clean

all: convert

# sar logic: synthesis, transistor netlist, and the image that convert co-simulates
sar: build/spice/imasar_sar.spice build/cosim/imasar_sar.vvp

build/synth/imasar_sar.json: rtl/imasar_sar.sv scripts/sar_synth.ys
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -s scripts/sar_synth.ys

build/spice/imasar_sar.spice: build/synth/imasar_sar.json scripts/sar_spice.py
	mkdir -p build/spice
	$(PYTHON) scripts/sar_spice.py $< $@

# without a timescale ahead of the rtl, the logic's outputs never move under d_cosim
build/cosim/imasar_sar.vvp: tb/imasar_cosim_timescale.sv rtl/imasar_sar.sv tb/imasar_sar_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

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

# block runs and the real-number model at one corner, five samples
CORNER ?= tt
model: layout
	$(SIGNOFF) sim signoff/imasar.toml model --corner $(CORNER)

# sar logic through the kit's stock openroad flow, in build/flow
flow:
	$(PYTHON) benches/flow.py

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

# the ss_cold input that once lost clk_sar edges: the whole conversion, then 2.5 us against a 0.2 ns step
EDGE_INPUT := 0.983642578
EDGE_RUNS := build/signoff/imasar_runs.sim
edges: sar build/edges/convert_short.sp build/edges/convert_fine.sp
	$(SIGNOFF) sim runs/imasar_runs.toml convert --corner ss_cold --at vin=$(EDGE_INPUT)
	$(PYTHON) scripts/convert_table.py $(EDGE_RUNS).convert/spec
	$(SIGNOFF) sim runs/imasar_runs.toml convert_short --corner ss_cold --at vin=$(EDGE_INPUT)
	$(SIGNOFF) sim runs/imasar_runs.toml convert_fine --corner ss_cold --at vin=$(EDGE_INPUT)
	$(PYTHON) benches/convert.py compare $(EDGE_RUNS).convert_short/spec/convert_short/ss_cold_vin_$(EDGE_INPUT) \
	  $(EDGE_RUNS).convert_fine/spec/convert_fine/ss_cold_vin_$(EDGE_INPUT)

build/edges/convert_short.sp: benches/convert.sp
	mkdir -p build/edges
	grep -q '^tran 2n 4.22u$$' $<
	sed -e '1s/$$/, first 2.5 us/' -e '1a * written by the makefile from $<' -e 's/^tran 2n 4.22u$$/tran 2n 2.5u/' $< > $@

build/edges/convert_fine.sp: benches/convert.sp
	mkdir -p build/edges
	grep -q '^tran 2n 4.22u$$' $<
	sed -e '1s/$$/, first 2.5 us at a 0.2 ns step/' -e '1a * written by the makefile from $<' -e 's/^tran 2n 4.22u$$/tran 2n 2.5u 0 0.2n/' $< > $@

# each block's shortest bench at the crossings that the ranges allow, and convert at the ends of the range
CROSSINGS := ff_low_hot ss_high_cold ss_cold_rc_low ff_hot_rc_high
crossings: sar
	for bench in comparator_op latch_resolve plate_settling clockgen_timing hold_droop reset_injection noise boundary; do \
	  for corner in $(CROSSINGS); do $(SIGNOFF) sim runs/imasar_runs.toml $$bench --corner $$corner || exit 1; done; done
	$(SIGNOFF) sim runs/imasar_runs.toml convert --corner tt --at vin=0,1.5
	$(PYTHON) scripts/convert_table.py build/signoff/imasar_runs.sim.convert/spec

clean:
	rm -rf build
