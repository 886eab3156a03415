# ============================================================================
# Makefile  Artoq PLL: benches, plots, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/pll.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS    := build/signoff

.PHONY: lock check test signoff pending vco quadrature pump plots behavioural clean

# Main job: typical closed loop and its lock transient plot
lock:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m artoq.plots lock $(RUNS)/pll.sim.loop/spec/loop/tt/whole plots/lock_transient.png

# Tests: measurements, then the whole sign-off of each configuration, then
# the open items; every step runs, and any failure fails the target
check:
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

# Single benches at the typical corner
vco:
	signoff sim $(CONFIG) vco --corner tt

quadrature:
	signoff sim $(CONFIG) quadrature --corner tt

# Pump mismatch over the window at each corner and at 1.71 V, recorded
pump:
	mkdir -p runs
	{ for corner in tt ss ff; do $(PYTHON) benches/pump.py --corner $$corner --vctrl 0.5 0.9 1.3; done; \
	  for corner in tt ff; do $(PYTHON) benches/pump.py --corner $$corner --vdd 1.71 --vctrl 0.5 1.3; done; } \
	  | tee runs/pump_mismatch.txt

# Tuning curves from the oscillator bench
plots:
	$(PYTHON) -m artoq.plots tuning $(RUNS)/pll.sim.vco/spec/vco/tt plots/tuning_curves.png

# Loop on behavioural oscillator and dividers
behavioural:
	$(PYTHON) -m artoq.behavioural tt

clean:
	rm -rf build
