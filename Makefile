PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff run plots crossings layout schematic model logic flow cosim calibration

CORE_NETLIST := build/extracted/dr_intcore_merged.spice
# dr_calctl with an spi host, compiled for d_cosim (simulation="ivlng") in the analog benches;
# set before the rules that name it, as make expands a rule's prerequisites where it reads them
COSIM := build/logic/cal_host.vvp

test: pytest $(CORE_NETLIST) $(COSIM) signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side (the channel's start-up bench is its longest single run),
# each into its own log, printed in turn, then the pending list; any failure fails the target
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  (signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc) & done; wait; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "== signoff run $$config"; \
	  cat build/$$name.signoff.log; [ "$$(cat build/$$name.signoff.rc)" = 0 ] || status=1; done; \
	echo "== signoff/pending: rows not met yet and parts not built yet"; cat signoff/pending; exit $$status

# the channel at tt from a supply ramp: 20 pC and 500 pC, both outputs' gains
run: $(CORE_NETLIST)
	signoff sim signoff/dualrange.toml chain --corner tt

# the drawn integrator core, build/gds/dr_intcore.gds, and its extracted netlist with merged fingers
# (never committed); the benches of the channel simulate the merged netlist
layout: $(CORE_NETLIST)

$(CORE_NETLIST): layout/dr_intcore.py layout/extract.toml layout/merge_fingers.py cells/dr_intcore.spice cells/dr_intamp.spice
	$(PYTHON) layout/dr_intcore.py
	signoff extract layout/extract.toml dr_intcore
	$(PYTHON) layout/merge_fingers.py build/extracted/dr_intcore.spice build/extracted/dr_intcore_merged.spice

plots:
	$(PYTHON) doc/plots.py

# the model at tt: its block runs, then both ranges' transfer and INL, and doc/model_transfer.png;
# python3 model/report.py build/model/spec/model/tt/params.json --charge 350 answers at one charge
# (signoff sim exits non-zero when a row misses; the report then reads only this run's parameters)
model: $(CORE_NETLIST)
	rm -rf build/model
	-signoff sim signoff/dualrange.toml model --corner tt --out build/model
	$(PYTHON) model/report.py build/model/spec/model/tt/params.json --plot doc/model_transfer.png

# every bench on the schematic core, for the results table beside the extracted one
schematic:
	signoff sim signoff/dualrange.toml $(BENCHES) --schematic --out build/schematic | tee build/schematic.log

# every bench once at the crossings of the specification's ranges, outside CI (doc/crossings.rst)
CROSSINGS := ff_hot_3v0,ss_cold_3v6,tt_cold_rchigh,ff_cold_rchigh
BENCHES := gain ratio decay zin noise power fullscale chain stability startup pulsewidth pileup recovery twochannel eight psrr supply model
crossings: $(CORE_NETLIST)
	mkdir -p build
	signoff sim signoff/crossings/dualrange.toml $(BENCHES) --corner $(CROSSINGS) --out build/crossings | tee build/crossings.log

# the calibration logic: its self-checking bench and reset test (Icarus), and the stock
# OpenROAD flow into build/flow with its figures
logic:
	logic/run_bench.sh

flow:
	logic/run_flow.sh
	$(PYTHON) logic/flow_report.py build/flow

cosim: $(COSIM)

$(COSIM): bench/cal_host.sv logic/dr_calctl.sv
	@mkdir -p build/logic
	iverilog -g2012 -s cal_host -o $@ bench/cal_host.sv logic/dr_calctl.sv

# the calibration's records too long for CI, outside it (doc/calibration.rst): the code-0
# pedestal and the channel-to-channel spread over mismatch samples, and both supply orders;
# CALIBRATION_BENCHES="caldac lshift" adds the DAC's and the level shifters' own benches
CALIBRATION_BENCHES ?=
calibration: $(CORE_NETLIST) $(COSIM)
	mkdir -p build
	signoff sim signoff/calibration/dualrange.toml calpulse calorder calstep $(CALIBRATION_BENCHES) --out build/calibration | tee build/calibration.log
