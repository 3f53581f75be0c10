# jar-biphase-macro

CONFIG := signoff/biphase.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all test unit signoff probes burst deps clean crossings gds-threshold_switch png-threshold_switch

all: test

# regenerate the npn13G2 probe lists from the cells
probes:
	$(PYTHON) tools/npn_probes.py

# unit tests of the measurement tools, then the whole sign-off
test: unit signoff

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

unit: deps
	$(PYTHON) tools/npn_probes.py --check
	$(PYTHON) -m pytest -q tests

signoff: gds-threshold_switch
	signoff run $(CONFIG)
	signoff run signoff/threshold_switch.toml

# the main job: the burst at typical, with a plot of the pulses
burst: deps gds-threshold_switch
	signoff sim $(CONFIG) burst --corner tt
	$(PYTHON) tools/plot_burst.py build/signoff/biphase.sim.burst/spec/burst/tt/burst.txt doc/burst_tt.png

# each whole-modulator bench once at every crossing of the ranges, outside CI
CROSSING_CONFIG := crossings/biphase_crossings.toml
CROSSING_CORNERS := slow fast_hot_low fast_cold_low slow_hot_high passives_high passives_low
CROSSING_BENCHES := sparam active wakeup powerdown

crossings: gds-threshold_switch
	rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  command="signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0"; \
	  echo "$$command"; $$command > build/crossings/$${corner}__$$bench.log 2>&1; \
	  cp build/signoff/biphase_crossings.sim.$$bench/spec/values.csv build/crossings/$${corner}__$$bench.csv || exit 1; \
	  echo "$$command" > build/crossings/$${corner}__$$bench.cmd; \
	done; done
	$(PYTHON) tools/crossings_report.py --runs build/crossings --out doc/crossings_table.md

# drawn threshold switch, built from its script and never committed
gds-threshold_switch:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/threshold_switch.py --gds build/gds/threshold_switch.gds

# picture of the drawn threshold switch for doc/
png-threshold_switch: gds-threshold_switch
	$(PYTHON_EXE) layout/layout_png.py build/gds/threshold_switch.gds doc/threshold_switch_layout.png

clean:
	rm -rf build
