# Amrift: make lock (the whole transistor loop at typical, and its lock-transient plot) and
# make test (the sign-off run). Both set up what they use: a venv with the pip packages, and the
# apt packages where missing (tools/setup.sh).
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/amrift.toml
TT := tt_025C_1v80
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all setup lock test behav switch-up logic clean
all: test

$(VENV)/.done: tools/setup.sh tools/requirements.txt
	bash tools/setup.sh
	touch $@
setup: $(VENV)/.done

# The main job: the whole transistor loop at typical from both starts (row lock_typical), and the
# plot of the lock transient in doc/. Every row of the loop bench is printed with its verdict, and the
# plot is drawn, whatever the verdicts; the job fails only when the run gives no figures (a simulation
# failed) or lock_typical is not met from both starts.
lock: setup
	mkdir -p build
	signoff sim $(CONFIG) loop --corner $(TT) > build/lock.out 2>&1; echo "signoff sim exit status $$?" >> build/lock.out
	cat build/lock.out
	$(PY) model/plot_lock.py build/signoff/amrift.sim.loop/spec/loop doc/lock_transient.png
	@met=$$(grep -c '^row lock_typical, met' build/lock.out); \
	 if [ "$$met" -ne 2 ]; then echo "make lock: lock_typical met from $$met of the 2 starts"; exit 1; fi; \
	 echo "make lock: lock_typical met from both starts"

# The sign-off run; SIGNOFF OPEN (all that failed is pending) exits 0, FAIL and ERROR do not.
# As many runs at a time as cores, and no more than memory holds (tools/jobs.sh: a whole-loop run holds
# ~3.1 GB, the kit's transistors being subcircuits whose 48 binned .model cards are copied for every
# instance; eight of them ran the 23 GB machine out of memory without swap: Amrift design failures,
# "the first sign-off run of issue 6"). .ci/run adds a swap file for the cold part of that memory.
JOBS ?= $(shell tools/jobs.sh)
test: setup
	@echo "== pending (signoff/pending) =="; cat signoff/pending; echo
	signoff run -j $(JOBS) $(CONFIG)
	@echo "== pending (signoff/pending) =="; cat signoff/pending

# The behavioural loop, the reference each swap is checked against, at typical from both starts.
behav:
	benches/unit.sh benches/loop_behav.sp $(TT) build/behav/plus start=0.3 | grep -E '^err'
	benches/unit.sh benches/loop_behav.sp $(TT) build/behav/minus start=-0.3 | grep -E '^err'

# Design review DR-1: the whole loop switched 2.5 -> 1 (N 5 -> 8) at typical.
switch-up:
	benches/unit.sh benches/loop.sp $(TT) build/switch-up na=5 ea=31 nb=8 eb=136 facb=1 \
	  | grep -Ev '^(t[a-z0-9]* |dnmax|vcm|cycle_err)'

# The logic's cocotb bench in Icarus (bench logic), alone.
logic: setup
	$(PY) tests/run.py

clean:
	rm -rf build
