# ccia: netlists, sign-off and tests
PYTHON ?= python3
CONFIG := signoff/ccia.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all cells layout sim test signoff pytest crossings gain-full clean

all: cells

# the one generated netlist
cells: cells/coupling.spice

cells/coupling.spice: cells/coupling.py
	$(PYTHON) cells/coupling.py

# the drawn core, from the kit's PCells
# The kit's PCell library writes a fixed file name in the temporary folder while it loads, so two
# layouts drawn at once (signoff builds its faults in parallel) get a folder each.
layout: cells
	mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/core.py; status=$$?; rm -rf $$tmp; exit $$status

# the whole amplifier at typical: dc bench, figures printed (core is simulated from its drawn layout)
sim: cells layout
	signoff sim $(CONFIG) dc --corner tt --samples 0

# what CI runs: every configuration in signoff/, whole, then the Python tests
test: cells layout signoff pytest

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pytest:
	$(PYTHON) -m unittest discover -s tests -t . -v

# the gain bench over a whole 100 Hz period (10.15 ms) at typical, outside CI: the fit over 3 ms
# that CI uses should agree with it within 0.02 dB
gain-full: cells layout
	signoff sim $(CONFIG) gain --corner tt --samples 0 --at tstop=10.15m --out build/gain-full

# each block's shortest bench at the corners where two effects cross, outside CI (doc/crossings.md)
JOBS ?= 8
CROSSINGS := ss_cold_36,ff_hot_30,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs,ff_hot_wcs,ss_hot_wcs
crossings: cells layout
	status=0; \
	signoff sim crossings/ccia.toml trim glitch noise stab startup release --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/blocks || status=1; \
	signoff sim crossings/ccia.toml dc --corner $(CROSSINGS) --samples 0 --at full=0 -j $(JOBS) --out build/crossings/dc || status=1; \
	exit $$status

clean:
	rm -rf build
