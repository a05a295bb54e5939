# ccia: netlists, sign-off and tests
PYTHON ?= python3
CONFIG := signoff/ccia.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all cells sim test signoff pytest corners gain-full clean

all: cells

# the one generated netlist
cells: cells/coupling.spice

cells/coupling.spice: cells/coupling.py
	$(PYTHON) cells/coupling.py

# the whole amplifier at typical: dc bench, figures printed
sim: cells
	signoff sim $(CONFIG) dc --corner tt --samples 0

# what CI runs: every configuration in signoff/, whole, then the Python tests
test: cells signoff pytest

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pytest:
	$(PYTHON) -m unittest discover -s tests -t . -v

# the gain bench over a whole 100 Hz period (10.4 ms) at typical, outside CI: the fit over 3 ms
# that CI uses should agree with it within 0.02 dB
gain-full: cells
	signoff sim $(CONFIG) gain --corner tt --samples 0 --at tstop=10.4m --out build/gain-full

clean:
	rm -rf build
