# jar-biphase-macro

CONFIG := signoff/biphase.toml
PYTHON ?= python3
# the Python with the klayout module
PYTHON_EXE ?= python3

.PHONY: all test unit signoff probes burst deps clean gds layout-png

all: test

# regenerate the npn13G2 probe lists from the cells
probes:
	$(PYTHON) tools/npn_probes.py

# drawn blocks, never committed
gds: build/gds/gilbert_core.gds

build/gds/gilbert_core.gds: layout/gilbert_core.py
	$(PYTHON_EXE) layout/gilbert_core.py --gds $@

# picture of the drawn core for the documents
layout-png: build/gds/gilbert_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/gilbert_core.gds doc/gilbert_core_layout.png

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
burst: deps
	signoff sim $(CONFIG) burst --corner tt
	$(PYTHON) tools/plot_burst.py build/signoff/biphase.sim.burst/spec/burst/tt/burst.txt doc/burst_tt.png

clean:
	rm -rf build
