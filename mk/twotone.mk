#------------------------------------------------------------------------------
# twotone.mk   Recorded two-tone runs and their tables
#------------------------------------------------------------------------------
# make two-tone         every run below, then the tables (about an hour of CPU on two cores)
# make two-tone-table   the tables again from the runs left in build/twotone/
# Not in CI. A point that signoff reports void fails the target, and so does a missing figure.

TWOTONE         := build/twotone
TWOTONE_CONFIG  := char/ilorcn_char.toml
TWOTONE_JOBS    := 2
TWOTONE_STAGES  := twotone_lna twotone_mixer twotone_macro
TWOTONE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
TWOTONE_EDGES   := ss_cold,ss_hot,ff_cold,ff_hot
TWOTONE_TT      := -35,-33,-31,-29,-27,-25
TWOTONE_EDGE    := -29,-27,-25
TWOTONE_TOP     := -25
TWOTONE_SAMPLES := 3
TWOTONE_VOID    := gave no value|ngspice: Error|exited with|no line 'name = number'
TWOTONE_MEAS    := $(PYTHON) meas/ilorcn_twotone.py

# one signoff sim call: LOG ARGS...
define twotone_sim
	@echo "two-tone: $(2)"
	@mkdir -p $(TWOTONE)
	@TIMEFORMAT='time: wall %R s, cpu %U s'; { time $(SIGNOFF) sim $(TWOTONE_CONFIG) $(2) -j $(TWOTONE_JOBS) \
	  > $(TWOTONE)/$(1).log 2>&1; } 2>> $(TWOTONE)/$(1).log || { echo "error: signoff failed, see $(TWOTONE)/$(1).log" >&2; exit 1; }
	@! grep -qE "$(TWOTONE_VOID)" $(TWOTONE)/$(1).log || { echo "error: a void point, see $(TWOTONE)/$(1).log" >&2; exit 1; }
endef

.PHONY: two-tone two-tone-runs two-tone-table
two-tone: two-tone-runs
	@$(MAKE) --no-print-directory two-tone-table

two-tone-runs:
	$(call twotone_sim,gain,twotone_gain --corner $(TWOTONE_CORNERS) --out $(TWOTONE)/gain)
	$(call twotone_sim,tt,$(TWOTONE_STAGES) --corner tt --at prf=$(TWOTONE_TT) --out $(TWOTONE)/tt)
	$(call twotone_sim,edges,$(TWOTONE_STAGES) --corner $(TWOTONE_EDGES) --at prf=$(TWOTONE_EDGE) --out $(TWOTONE)/edges)
	$(call twotone_sim,inband,twotone_mixer --corner tt --at df=1e6 --at prf=$(TWOTONE_TOP) --out $(TWOTONE)/inband)
	$(call twotone_sim,im2,twotone_mixer --corner tt --samples $(TWOTONE_SAMPLES) --at prf=$(TWOTONE_TOP) --out $(TWOTONE)/im2)

two-tone-table:
	@set -o pipefail; { \
	  $(TWOTONE_MEAS) table --gain $(TWOTONE)/gain/spec/twotone_gain \
	    --corner tt=$(TWOTONE)/tt/spec=$(TWOTONE_TT) \
	    $(foreach c,$(subst $(TWOTONE_COMMA), ,$(TWOTONE_EDGES)),--corner $(c)=$(TWOTONE)/edges/spec=$(TWOTONE_EDGE)) && \
	  echo "in band (tt): the mixer stage at LO+2 and LO+3 MHz against the 10/15 MHz method, IIP3 referred to RFIN" && \
	  $(TWOTONE_MEAS) inband --runs $(TWOTONE)/tt/spec --inband $(TWOTONE)/inband/spec/twotone_mixer \
	    --gain $(TWOTONE)/gain/spec/twotone_gain && \
	  echo && echo "second-order products (tt, mixer stage at $(TWOTONE_TOP) dBm, $(TWOTONE_SAMPLES) mismatch samples)" && \
	  $(TWOTONE_MEAS) im2 $(TWOTONE)/im2/spec/twotone_mixer --samples $(TWOTONE_SAMPLES) \
	    --nominal $(TWOTONE)/tt/spec/twotone_mixer --level $(TWOTONE_TOP); \
	} | tee $(TWOTONE)/two_tone.txt

TWOTONE_COMMA := ,
