PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INPUTS := 0.0754395,0.2819824,0.4680176,0.6569824,0.7492676,0.8913574,1.1242676,1.4245605

.PHONY: all sar convert test pytest logic signoff runs crossings plots clean

all: convert

# sar logic: synthesis and transistor netlist
sar: build/spice/imasar_sar.spice

build/synth/imasar_sar.json: rtl/imasar_sar.sv scripts/sar_synth.ys
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -s scripts/sar_synth.ys

build/spice/imasar_sar.spice: build/synth/imasar_sar.json scripts/sar_spice.py
	mkdir -p build/spice
	$(PYTHON) scripts/sar_spice.py $< $@

# the eight inputs at tt on transistors
convert: sar
	$(SIGNOFF) sim signoff/imasar.toml convert --corner tt --at vin=$(INPUTS)
	$(PYTHON) scripts/convert_table.py build/signoff/imasar.sim.convert/spec

test: sar pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) benches/logic.py

signoff: sar
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# design runs outside ci, results in doc/design_notes.rst
runs: sar
	for bench in comparator_op latch_resolve plate_settling clockgen_timing; do \
	  for corner in tt ss_cold; do $(SIGNOFF) sim runs/imasar_runs.toml $$bench --corner $$corner; done; done

clean:
	rm -rf build
