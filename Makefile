# jar-biphase-macro

CONFIG := signoff/biphase.toml
PYTHON ?= python3

.PHONY: all test unit signoff probes burst deps clean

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

signoff:
	signoff run $(CONFIG)

# the main job: the burst at typical, with a plot of the pulses
burst: deps
	signoff sim $(CONFIG) burst --corner tt
	$(PYTHON) tools/plot_burst.py build/signoff/biphase.sim.burst/spec/burst/tt/burst.txt doc/burst_tt.png

clean:
	rm -rf build
