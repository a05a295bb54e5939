# ccia: netlists, sign-off and tests
PYTHON ?= python3
CONFIG := signoff/ccia.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all cells layout sim test signoff pytest crossings gain-full curves clean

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
# release_charge_cm is a row of crossings/ccia.toml alone, so its release runs go to the lock's corners too
JOBS ?= 8
CROSSINGS := ss_cold_36,ff_hot_30,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs,ff_hot_wcs,ss_hot_wcs
crossings: cells layout
	status=0; \
	signoff sim crossings/ccia.toml trim glitch noise stab startup release --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/blocks || status=1; \
	signoff sim crossings/ccia.toml dc --corner $(CROSSINGS) --samples 0 --at full=0 -j $(JOBS) --out build/crossings/dc || status=1; \
	signoff sim crossings/ccia.toml release --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/crossings/release_lock || status=1; \
	exit $$status

# the datasheet's curves, outside CI: sweeps at typical into build/curves, then doc/*.png from them and
# from a whole run of signoff/ccia.toml (RUN)
RUN ?= build/signoff/ccia
RUN_LABEL ?= $(RUN)
CURVES_LABEL ?= make curves
CURVE_JOBS ?= 2
CURVE_TEMPS := -55,-35,-15,5,27,45,65,85,105,125
CURVE_CODES := $(shell seq -s, 0 31)
curves: cells layout
	signoff sim curves/ccia.toml sweep --corner tt --samples 0 --out build/curves/sweep
	signoff sim curves/ccia.toml ic --corner tt --samples 0 --at temp=$(CURVE_TEMPS) -j $(CURVE_JOBS) --out build/curves/ic
	signoff sim curves/ccia.toml imon --corner tt --samples 0 --at temp=$(CURVE_TEMPS) -j $(CURVE_JOBS) --out build/curves/imon_temp
	signoff sim curves/ccia.toml imon --corner tt --samples 0 --at code=$(CURVE_CODES) -j $(CURVE_JOBS) --out build/curves/imon_code
	PYTHONPATH=python $(PYTHON) -m ccia.curves --run $(RUN) --run-label "$(RUN_LABEL)" \
		--curves build/curves --curves-label "$(CURVES_LABEL)" --out doc

# the error model's long records at the three corners, outside CI: the model bench on the nominal die
# and on mismatch dies, then records, spectra and the offset over seeded dies in build/model-long
MODEL_JOBS ?= 2
.PHONY: model-long
model-long: cells layout
	signoff sim model-long/ccia.toml model -j $(MODEL_JOBS) --out build/model-long/sim
	PYTHONPATH=python $(PYTHON) -m ccia.model_long --runs build/model-long/sim --out build/model-long

clean:
	rm -rf build
