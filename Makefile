# jar-biphase-macro

CONFIG := signoff/biphase.toml
PYTHON ?= python3
# the Python with the klayout module
PYTHON_EXE ?= python3

.PHONY: all test unit signoff probes burst deps clean crossings gds layout-png pol-window datasheet

all: test

# regenerate the npn13G2 probe lists from the cells
probes:
	$(PYTHON) tools/npn_probes.py

# drawn blocks, never committed
gds: build/gds/gilbert_core.gds build/gds/threshold_switch.gds

build/gds/gilbert_core.gds: layout/gilbert_core.py
	$(PYTHON_EXE) layout/gilbert_core.py --gds $@

build/gds/threshold_switch.gds: layout/threshold_switch.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/threshold_switch.py --gds $@

# picture of the drawn core for the documents
layout-png: gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/gilbert_core.gds doc/gilbert_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/threshold_switch.gds doc/threshold_switch_layout.png --width 560 --height 1050

# unit tests of the measurement tools, then the whole sign-off
test: unit gds signoff

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

unit: deps
	$(PYTHON) tools/npn_probes.py --check
	$(PYTHON) -m pytest -q tests

# every configuration, one at a time
signoff: gds
	status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# the main job: the burst at typical, with a plot of the pulses
burst: deps gds
	signoff sim $(CONFIG) burst --corner tt
	$(PYTHON) tools/plot_burst.py build/signoff/biphase.sim.burst/spec/burst/tt/burst.txt doc/burst_tt.png

# each whole-modulator bench once at every crossing of the ranges, outside CI
CROSSING_CONFIG := crossings/biphase_crossings.toml
CROSSING_CORNERS := slow fast_hot_low fast_cold_low slow_hot_high passives_high passives_low
CROSSING_BENCHES := sparam active wakeup powerdown

crossings: gds
	rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  command="signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0"; \
	  echo "$$command"; $$command > build/crossings/$${corner}__$$bench.log 2>&1; \
	  cp build/signoff/biphase_crossings.sim.$$bench/spec/values.csv build/crossings/$${corner}__$$bench.csv || exit 1; \
	  echo "$$command" > build/crossings/$${corner}__$$bench.cmd; \
	done; done
	$(PYTHON) tools/crossings_report.py --runs build/crossings --out doc/crossings_table.md

# POL setup and hold scan at every corner and both ends of the temperature range, outside CI
POL_CONFIG := records/biphase_pol_window.toml
POL_RUNS := "--corner tt --at temp=-40,27,85" "--corner slow,fast --at temp=-40,85"

pol-window: gds
	rm -rf build/pol_window && mkdir -p build/pol_window
	index=0; for options in $(POL_RUNS); do index=$$((index + 1)); \
	  command="signoff sim $(POL_CONFIG) pol_window $$options -j 2 --out build/pol_window/run$$index"; \
	  echo "$$command"; echo "$$command" >> build/pol_window/commands; \
	  $$command > build/pol_window/run$$index.log 2>&1; \
	done
	$(PYTHON) tools/pol_window_report.py --values build/pol_window/run*/spec/values.csv \
	  --commands build/pol_window/commands --logs build/pol_window/run*.log \
	  --command "make pol-window" --out doc/pol_window.md \
	  --expect tt:-40 tt:27 tt:85 slow:-40 slow:85 fast:-40 fast:85

# datasheet and its plots from a finished sign-off run and the records in doc/
DATASHEET_RUN ?= build/signoff
DATASHEET_LABEL ?= the sign-off run in $(DATASHEET_RUN)

datasheet:
	$(PYTHON) tools/plot_datasheet.py --spec $(DATASHEET_RUN)/biphase/spec --run-label '$(DATASHEET_LABEL)' --out doc/datasheet
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) --run-label '$(DATASHEET_LABEL)' --out doc/datasheet.md

clean:
	rm -rf build
