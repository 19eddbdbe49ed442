# Ramtine receive clock
PYTHON ?= python3
CONFIG := signoff/ramtine.toml

.PHONY: all setup model loop test crossings pd-cp line-mc-seeds line-mc-seeds-ss-hot plots behavioural wire-load clean

all: test

setup:
	scripts/setup

# event-driven model and logic bench around the Verilated controller
model:
	$(MAKE) -C model

# typical-corner closed loop on transistors, printing its figures
loop: setup model
	signoff sim $(CONFIG) loop --corner tt

# unit tests, the whole sign-off run and the pending list
test: setup model
	scripts/test

# loop and block benches at the corners' crossings, the loop at 45% and 55% input duty and
# near the window's slow edge, written to doc/crossings.rst
crossings: setup model
	$(PYTHON) benches/crossings.py $(CROSSINGS_FLAGS)

# ten-seed detector and pump static error at tt, ss_hot and ff_cold, written to doc/pd_cp.rst
pd-cp: setup
	$(PYTHON) benches/pd_cp_record.py $(PD_CP_FLAGS)

# line_mc at seeds 1 to 20 at tt, ss_hot and ff_cold, the three corners at once on six
# ngspice runs, written to doc/line_mc_seeds.rst
line-mc-seeds: setup
	$(PYTHON) benches/line_mc_seeds.py $(LINE_MC_SEEDS_FLAGS)

# the same record at ss_hot alone on four ngspice runs, written to doc/line_mc_seeds_ss_hot.rst
line-mc-seeds-ss-hot: setup
	$(PYTHON) benches/line_mc_seeds.py --corners ss_hot --workers 4 \
		--out doc/line_mc_seeds_ss_hot.rst $(LINE_MC_SEEDS_FLAGS)

# every bench at every corner at the corners' wire load and at twice it, written to doc/wire_load.rst
wire-load: setup model
	$(PYTHON) benches/wire_load.py $(WIRE_LOAD_FLAGS)

# lock transient plot from a typical-corner loop run
plots: setup
	$(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) doc/plots/lock_transient.py

# loop on behavioural blocks that set the loop's numbers
behavioural:
	benches/ngrun tt benches/loop_behavioural.sp
	$(PYTHON) benches/behavioural_summary.py $${TMPDIR:-/tmp}/ramtine-runs/loop_behavioural-tt/behavioural.txt

clean:
	rm -rf build
