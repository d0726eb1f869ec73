# Mullion-Log

PYTHON ?= python3
SIGNOFF ?= signoff
# One run at a time. Runs side by side share the machine's caches and memory, and CI's gate counts
# what that costs: in rounds taken in turn, the sweep deck at tt took 42 to 55 s of CPU with a
# second copy beside it against 34 to 46 s alone, and about 65 s at four jobs and 81 s at eight.
# With one job the wall time is about the CPU time, which the gate holds to 7,200 s anyway.
SIGNOFF_JOBS ?= 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# NumPy's OpenBLAS starts a thread for every core and spins them: on eight cores the unit tests
# took 264 s of CPU in 119 s of wall time, and 122 s in the same wall time on one thread. The
# arrays here are small, and signoff runs the benches' own scripts on one thread already.
export OPENBLAS_NUM_THREADS := 1

.PHONY: all test pytest typical plots crossings array clean

all: rtl layout model

include mk/rtl.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

# Run the unit tests of the correction code
pytest:
	$(PYTHON) -m pytest -q tests

# Build, check the latch-up ties, test, then sign off every configuration; the logic bench runs
# inside the sign-off
test: rtl layout latchup model pytest
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# Sweep, calibrate one row and check the buffer at the typical corner
typical: rtl layout
	$(PYTHON) scripts/typical.py

# Redraw the datasheet plots from the typical runs
plots:
	$(PYTHON) scripts/plots.py


# Run the short benches where the supply, temperature and passive ranges cross, outside CI
crossings: rtl layout
	$(SIGNOFF) sim scripts/crossings.toml sweep calgen stab drivers settle noise calrow scan xcal --out build/crossings

# Run the array outside CI: its power and its model at every corner, then the whole array in one
# transient at the typical corner
array: rtl layout
	$(SIGNOFF) sim scripts/array.toml array_power --corner tt,ss_cold,ff_hot --out build/array_power
	$(SIGNOFF) sim scripts/array.toml array_model --corner tt,ss_cold,ff_hot --out build/array_model
	$(SIGNOFF) sim scripts/array.toml array --corner tt --out build/array

clean:
	rm -rf build
