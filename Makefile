PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INPUTS := 0.0754395,0.2819824,0.4680176,0.6569824,0.7492676,0.8913574,1.1242676,1.4245605

.PHONY: all packages sar layout convert model flow test pytest logic signoff runs edges crossings bootstrap modes cost clean

all: convert

# python packages of requirements.txt, in $(PYTHON) and in the python3 that runs signoff's post scripts
# a missing one is installed with pip before anything is built or simulated
PACKAGES := $(shell sed -e 's/\#.*//' -e 's/[][<>=!~;@ ].*//' requirements.txt)
INTERPRETERS := $(sort $(PYTHON) python3)

packages:
	@[ -n "$(PACKAGES)" ] || { echo "packages: requirements.txt lists no package" >&2; exit 1; }
	@for python in $(INTERPRETERS); do \
	  missing=$$(for package in $(PACKAGES); do $$python -c "import $$package" 2>/dev/null || echo $$package; done); \
	  if [ -n "$$missing" ]; then \
	    echo "packages: $$python lacks" $$missing", installing requirements.txt"; \
	    $$python -m pip install -q -r requirements.txt || { echo "packages: pip could not install requirements.txt into $$python" >&2; exit 1; }; \
	    for package in $(PACKAGES); do \
	      $$python -c "import $$package" || { echo "packages: $$python cannot import $$package" >&2; exit 1; }; \
	    done; \
	  fi; \
	  echo "packages: $$python has" $(PACKAGES); \
	done

# sar logic: synthesis, transistor netlist, and the image that convert co-simulates
sar: build/spice/imasar_sar.spice build/cosim/imasar_sar.vvp

build/synth/imasar_sar.json: rtl/imasar_sar.sv scripts/sar_synth.ys
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -s scripts/sar_synth.ys

build/spice/imasar_sar.spice: build/synth/imasar_sar.json scripts/sar_spice.py | packages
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

build/gds/%.gds: layout/%.py | packages
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# the eight inputs at tt on transistors, range 0 alone
convert: packages sar layout
	$(SIGNOFF) sim signoff/imasar.toml convert --corner tt --at vin=$(INPUTS) --at fraction=-1 --at range=0 --at wake=0
	$(PYTHON) scripts/convert_table.py build/signoff/imasar.sim.convert/spec

# block runs and the real-number model at one corner, five samples
CORNER ?= tt
model: packages layout
	$(SIGNOFF) sim signoff/imasar.toml model --corner $(CORNER)

# sar logic through the kit's stock openroad flow, in build/flow
flow:
	$(PYTHON) benches/flow.py

test: packages sar layout pytest logic signoff

pytest: packages
	$(PYTHON) -m pytest -q tests

# rtl and gate-level runs of the sar testbench; both print their failure counts
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
logic: packages sar
	$(PYTHON) benches/logic.py
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $(HD_VERILOG) -o build/synth/imasar_sar_gates.vvp \
	  tb/imasar_sar_tb.sv build/synth/imasar_sar.v $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/synth/imasar_sar_gates.vvp | grep -E "^(failures|unknown_outputs) = "

signoff: packages sar layout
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
	grep -q '^tran 2n $$&stop$$' $<
	sed -e '1s/$$/, first 2.5 us/' -e '1a * written by the makefile from $<' -e 's/^tran 2n $$&stop$$/tran 2n 2.5u/' $< > $@

build/edges/convert_fine.sp: benches/convert.sp
	mkdir -p build/edges
	grep -q '^tran 2n $$&stop$$' $<
	sed -e '1s/$$/, first 2.5 us at a 0.2 ns step/' -e '1a * written by the makefile from $<' -e 's/^tran 2n $$&stop$$/tran 2n 2.5u 0 0.2n/' $< > $@

# each block's shortest bench at the crossings that the ranges allow, and convert at the ends of the range
CROSSINGS := ff_low_hot ss_high_cold ss_cold_rc_low ff_hot_rc_high
crossings: sar
	for bench in comparator_op latch_resolve plate_settling clockgen_timing hold_droop reset_injection noise boundary lag; do \
	  for corner in $(CROSSINGS); do $(SIGNOFF) sim runs/imasar_runs.toml $$bench --corner $$corner || exit 1; done; done
	for corner in $(CROSSINGS); do $(SIGNOFF) sim runs/imasar_runs.toml bootstrap_stress --corner $$corner --at vinput=0,0.98,1.5 || exit 1; done
	$(SIGNOFF) sim runs/imasar_runs.toml convert --corner tt --at vin=0,1.5
	$(PYTHON) scripts/convert_table.py build/signoff/imasar_runs.sim.convert/spec

# the bootstrapped switches: empty boost capacitors at the first conversion, a conversion after 1 ms of
# idle at ff_hot, two conversions back to back, terminal voltages up to vin = vdd, and the reset injection
BOOT_INPUTS := 0.0754395,1.4245605
BOOT_HIGH := 1.4245605
BOOT_RUNS := build/signoff/imasar_runs.sim
IDLE_RUN := $(BOOT_RUNS).bootstrap_idle/spec/bootstrap_idle/ff_hot_vinput_1.5
BOOT_DECKS := build/bootstrap/convert_empty.sp build/bootstrap/convert_idle.sp build/bootstrap/convert_pair.sp
bootstrap: sar layout $(BOOT_DECKS)
	$(SIGNOFF) sim runs/imasar_runs.toml convert_empty --corner tt,ss_cold --at vin=$(BOOT_INPUTS)
	$(SIGNOFF) sim runs/imasar_runs.toml bootstrap_idle --corner ff_hot --at vinput=0,1.5
	state=$$($(PYTHON) runs/idle_state.py $(IDLE_RUN)) && \
	  $(SIGNOFF) sim runs/imasar_runs.toml convert_idle --corner ff_hot --at vin=$(BOOT_HIGH) $$state
	$(SIGNOFF) sim runs/imasar_runs.toml convert_pair --corner ss_cold --at vin=$(BOOT_HIGH)
	$(SIGNOFF) sim runs/imasar_runs.toml bootstrap_stress --corner ff_hot,ss_cold --at vinput=0,0.98,1.5
	$(SIGNOFF) sim runs/imasar_runs.toml bootstrap_stress --corner ff_hot,ss_cold --at input_at_vdd=1
	$(SIGNOFF) sim runs/imasar_runs.toml reset_injection --corner tt,ss_cold,ff_hot

# the tops at t = 0 and each gate's boost at the first fall of sample, in every deck below
BOOT_CHECKS := \
  -e '/^xdut /a .save v(vin) v(vcom) v(xdut.xsw.gin) v(xdut.xsw.grst) v(xdut.xsw.xbin.top) v(xdut.xsw.xbrst.top)' \
  -e '/^tran 2n $$&stop$$/a let bin_boost = v(xdut.xsw.gin) - v(vin)' \
  -e '/^tran 2n $$&stop$$/a let brst_boost = v(xdut.xsw.grst) - v(vcom)' \
  -e '/^tran 2n $$&stop$$/a meas tran bin_top_start_v find v(xdut.xsw.xbin.top) at=0' \
  -e '/^tran 2n $$&stop$$/a meas tran brst_top_start_v find v(xdut.xsw.xbrst.top) at=0' \
  -e '/^tran 2n $$&stop$$/a meas tran bin_boost_v find bin_boost when v(sample)=0.8 fall=1' \
  -e '/^tran 2n $$&stop$$/a meas tran brst_boost_v find brst_boost when v(sample)=0.8 fall=1'

build/bootstrap/convert_empty.sp: benches/convert.sp
	mkdir -p build/bootstrap
	grep -q '^xdut ' $<
	grep -q '^tran 2n $$&stop$$' $<
	sed -e '1s/$$/, both boost capacitors empty at the start/' -e '1a * written by the makefile from $<' \
	  -e '/^xdut /a .ic v(xdut.xsw.xbin.top)=0 v(xdut.xsw.xbrst.top)=0' $(BOOT_CHECKS) $< > $@

# the plates come from bootstrap_idle through --at, as runs/idle_state.py prints them
build/bootstrap/convert_idle.sp: benches/convert.sp
	mkdir -p build/bootstrap
	grep -q '^xdut ' $<
	grep -q '^tran 2n $$&stop$$' $<
	sed -e '1s/$$/, both boost capacitors as 1 ms of idle left them/' -e '1a * written by the makefile from $<' \
	  -e '/^xdut /a .ic v(xdut.xsw.xbin.top)={bin_top} v(xdut.xsw.bin)={bin_bottom} v(xdut.xsw.xbrst.top)={brst_top} v(xdut.xsw.brst)={brst_bottom}' \
	  $(BOOT_CHECKS) $< > $@

build/bootstrap/convert_pair.sp: benches/convert.sp
	mkdir -p build/bootstrap
	grep -q '^xdut ' $<
	grep -q '^tran 2n $$&stop$$' $<
	grep -q '^vvin vin_src 0 {vin}$$' $<
	grep -q '^\.param vin=' $<
	sed -e '1s/$$/, two back to back with vin stepping at 3.9 us/' -e '1a * written by the makefile from $<' \
	  -e '/^\.param vin=/a .param vin_next=0.0754395' \
	  -e 's/^vvin vin_src 0 {vin}$$/vvin vin_src 0 pwl(0 {vin} 3.9u {vin} 3.901u {vin_next})/' \
	  $(BOOT_CHECKS) -e 's/^tran 2n $$&stop$$/tran 2n 8.3u/' $< > $@

# the string feeds and power-down outside ci: one-device runs of the feeds, range changes each way,
# and the idle current at ff, 1.7 v, 85 c
modes: sar layout
	$(SIGNOFF) sim runs/imasar_runs.toml feed_devices --corner ss_cold,ss_hot,ff_hot
	$(SIGNOFF) sim runs/imasar_runs.toml feed_switch --corner tt,ss_cold,ff_hot
	$(SIGNOFF) sim runs/imasar_runs.toml idle --corner ff_low_hot --at range=0,1

# cost of one conversion at tt: ngspice's own account of time points, iterations and time
COST_INPUT := 0.6569824
cost: sar layout build/cost/convert_rusage.sp
	$(SIGNOFF) sim runs/imasar_runs.toml convert_rusage --corner tt --at vin=$(COST_INPUT)
	grep -E "^(Total (analysis|iterations)|Transient (time|iterations|timepoints)|Accepted|Rejected|Load time|Matrix (reordering|factor)|Circuit Equations)" \
	  build/signoff/imasar_runs.sim.convert_rusage/spec/convert_rusage/tt_vin_$(COST_INPUT)/run.log

build/cost/convert_rusage.sp: benches/convert.sp
	mkdir -p build/cost
	grep -q '^wrdata convert.dat ' $<
	sed -e '1s/$$/, with the resource use of the run/' -e '1a * written by the makefile from $<' -e '/^wrdata convert.dat /a rusage all' $< > $@

clean:
	rm -rf build
