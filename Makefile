# ILO-RCN: builds what the benches need, runs the main job and the tests.
#   make            build the sequencer for Icarus (d_cosim) and as kit cells (Yosys), and draw
#                   the drawn cells (build/gds)
#   make function   the main job: the whole analog macro at the typical corner
#   make test       the measurement tests and the whole sign-off run (which holds the
#                   sequencer's bench on its seq_bench row)
# Other targets: make BENCH (one bench at tt), layout, layout-png, rcn-sweep, fcn-sweep,
# lo-cm-sweep, two-tone, seq, seq-test, seq-flow (the sequencer through the stock OpenROAD flow),
# seq-flow-png, datasheet (doc/img/*.png from the last sign-off run and rcn-sweep), clean.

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
all: venv seq layout pex

venv: $(VENV)/ready
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

-include mk/*.mk

test: all meas-test signoff

meas-test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/: the crossings and the drawn cells' own first, the
# specification's last.
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml))) $(CONFIG)
signoff: all
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

$(BENCHES): all
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

datasheet:
	$(PYTHON) meas/plot_datasheet.py --run build/signoff/ilorcn/spec --rcn build/rcn/rcn_sweep.txt

clean:
	rm -rf build
