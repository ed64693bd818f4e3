#------------------------------------------------------------------------------
# rcn.mk   RCN coupling sweep on the macro's wiring at tt
#------------------------------------------------------------------------------
# make rcn-sweep    the run, its checks and a draft record in build/rcn (part of make test)
# make rcn-record   the same run written to doc/rcn-sweep.md and doc/img/rcn.png
# RCN_FLAGS=--schematic simulates the drawn cells as their schematics.

RCN_DIR    := build/rcn
RCN_RUN    := $(RCN_DIR)/sim/spec/rcn_sweep/tt
RCN_FLAGS  ?=
RCN_RECORD  = $(PYTHON) meas/rcn_sweep.py $(RCN_RUN) --commit $(shell git rev-parse --short HEAD)

.PHONY: rcn-sweep rcn-record
rcn-sweep: all
	@mkdir -p $(RCN_DIR)
	@TIMEFORMAT='rcn-sweep: signoff sim %R s'; time { $(SIGNOFF) sim -j 1 char/rcn.toml rcn_sweep --corner tt $(RCN_FLAGS) \
	  --out $(RCN_DIR)/sim > $(RCN_DIR)/sim.log 2>&1 || { cat $(RCN_DIR)/sim.log; echo "error: signoff failed, see $(RCN_DIR)/sim.log" >&2; exit 1; }; }
	@$(RCN_RECORD) --out $(RCN_DIR)/rcn-sweep.md --img $(RCN_DIR)/rcn.png

rcn-record: rcn-sweep
	@$(RCN_RECORD) --out doc/rcn-sweep.md --img doc/img/rcn.png
