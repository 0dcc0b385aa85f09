PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff run plots crossings layout schematic

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the channel at tt from a supply ramp: 20 pC and 500 pC, both outputs' gains
run:
	signoff sim signoff/dualrange.toml chain --corner tt

# the drawn integrator core, build/gds/dr_intcore.gds, and its extracted netlist with merged fingers
# (never committed)
layout:
	$(PYTHON) layout/dr_intcore.py
	signoff extract signoff/intcore.toml dr_intcore
	$(PYTHON) layout/merge_fingers.py build/extracted/dr_intcore.spice build/extracted/dr_intcore_merged.spice

plots:
	$(PYTHON) doc/plots.py

# every bench on the schematic core, for the results table beside the extracted one
schematic:
	signoff sim signoff/dualrange.toml $(BENCHES) --schematic --out build/schematic | tee build/schematic.log

# every bench once at the crossings of the specification's ranges, outside CI (doc/crossings.rst)
CROSSINGS := ff_hot_3v0,ss_cold_3v6,tt_cold_rchigh,ff_cold_rchigh
BENCHES := gain ratio decay zin noise power fullscale chain stability startup pulsewidth pileup recovery twochannel eight
crossings:
	mkdir -p build
	signoff sim signoff/crossings/dualrange.toml $(BENCHES) --corner $(CROSSINGS) --out build/crossings | tee build/crossings.log
