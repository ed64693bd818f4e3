#------------------------------------------------------------------------------
# Makefile   Build, tests and sign-off of ILO-RCN
#------------------------------------------------------------------------------
# make          the sequencer for d_cosim and as kit cells, the model, the layouts and extraction
# make function the main job: the whole analog macro at tt (make BENCH for any bench at tt)
# make test     measurement and model tests, the RCN sweep, the latch-up check, then every sign-off
#               configuration
# Recorded runs, not in CI: rcn-record, fcn-sweep, lo-cm-sweep, two-tone, seq-flow, datasheet.

SHELL   := /bin/bash
SIGNOFF ?= signoff
CONFIG  := signoff/ilorcn.toml

# Python packages live in a virtual environment under build/, so that an externally managed
# system Python is never touched; the benches' post scripts find it first on the PATH.
VENV        := build/venv
PYTHON      := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
BENCHES := function conv s11 nf idd pd wakeup stab startup offset vrloop seq_sim

.PHONY: all venv test meas-test signoff datasheet $(BENCHES) clean
all: venv seq model layout pex

venv: $(VENV)/ready
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

-include mk/*.mk

test: all meas-test model-test rcn-sweep lu-check signoff

meas-test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, all at once: the specification's run leaves most cores idle
# while its faults rerun their benches, and the small ones fill them. Each run's output goes to
# its own log, printed in turn when all have ended, the specification's last; any failed run
# fails the target.
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml))) $(CONFIG)
SIGNOFF_LOGS := build/signoff-logs
signoff: all
	@mkdir -p $(SIGNOFF_LOGS); status=0; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; done; \
	exit $$status

$(BENCHES): all
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# Datasheet from the last sign-off run of $(CONFIG) and the recorded two-tone runs at tt
# (make two-tone-gain two-tone-levels); RUN_NAME is the run as the datasheet names it.
RUN_NAME ?= the sign-off run of commit $(shell git rev-parse --short HEAD) on $(shell date -u -r build/signoff/ilorcn/spec/values.csv +%F 2>/dev/null)
datasheet:
	$(PYTHON) meas/datasheet.py --run build/signoff/ilorcn --run-name "$(RUN_NAME)"

clean:
	rm -rf build
