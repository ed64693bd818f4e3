#------------------------------------------------------------------------------
# twotone.mk   Recorded two-tone runs and their tables
#------------------------------------------------------------------------------
# make two-tone          every run below, then the tables in build/twotone/two_tone.txt
# make two-tone-table    the tables again from the runs left in build/twotone/
# make two-tone-levels TWOTONE_STAGES=twotone_lna   one stage's level runs again
# Not in CI. A point that signoff reports void fails the target, and so does a missing figure.
# Each bench of each group runs into its own folder, build/twotone/GROUP/BENCH (log beside it).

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
TWOTONE_COMMA   := ,

# signoff sim into GROUP/BENCH: run GROUP/BENCH BENCH ARGS...
TWOTONE_RUN = run() { out=$(TWOTONE)/$$1; log=$$out.log; shift; mkdir -p $$(dirname $$out); \
	  echo "two-tone: $$*"; TIMEFORMAT='time: wall %R s, cpu %U s'; \
	  { time $(SIGNOFF) sim $(TWOTONE_CONFIG) "$$@" -j $(TWOTONE_JOBS) --out $$out > $$log 2>&1; } 2>> $$log \
	    || { echo "error: signoff failed, see $$log" >&2; exit 1; }; \
	  ! grep -qE "$(TWOTONE_VOID)" $$log || { echo "error: a void point, see $$log" >&2; exit 1; }; }

.PHONY: two-tone two-tone-runs two-tone-gain two-tone-levels two-tone-inband two-tone-im2 two-tone-table
two-tone: two-tone-runs
	@$(MAKE) --no-print-directory two-tone-table

two-tone-runs:
	@$(MAKE) --no-print-directory two-tone-gain
	@$(MAKE) --no-print-directory two-tone-levels
	@$(MAKE) --no-print-directory two-tone-inband
	@$(MAKE) --no-print-directory two-tone-im2

two-tone-gain:
	@$(TWOTONE_RUN); run gain/twotone_gain twotone_gain --corner $(TWOTONE_CORNERS)

two-tone-levels:
	@$(TWOTONE_RUN); for bench in $(TWOTONE_STAGES); do \
	  run tt/$$bench $$bench --corner tt --at prf=$(TWOTONE_TT) || exit 1; \
	  run edges/$$bench $$bench --corner $(TWOTONE_EDGES) --at prf=$(TWOTONE_EDGE) || exit 1; \
	done

two-tone-inband:
	@$(TWOTONE_RUN); run inband/twotone_mixer twotone_mixer --corner tt --at df=1e6 --at prf=$(TWOTONE_TOP)

two-tone-im2:
	@$(TWOTONE_RUN); run im2/twotone_mixer twotone_mixer --corner tt --samples $(TWOTONE_SAMPLES) --at prf=$(TWOTONE_TOP)

two-tone-table:
	@set -o pipefail; { \
	  $(TWOTONE_MEAS) table --gain $(TWOTONE)/gain \
	    --corner tt=$(TWOTONE)/tt=$(TWOTONE_TT) \
	    $(foreach c,$(subst $(TWOTONE_COMMA), ,$(TWOTONE_EDGES)),--corner $(c)=$(TWOTONE)/edges=$(TWOTONE_EDGE)) && \
	  echo && echo "In band (tt): the mixer stage at LO+2 and LO+3 MHz against the 10/15 MHz method, IIP3 referred to RFIN" && \
	  $(TWOTONE_MEAS) inband --runs $(TWOTONE)/tt --inband $(TWOTONE)/inband --gain $(TWOTONE)/gain && \
	  echo && echo "Second-order products (tt, mixer stage at $(TWOTONE_TOP) dBm a tone, $(TWOTONE_SAMPLES) mismatch samples)" && \
	  $(TWOTONE_MEAS) im2 --runs $(TWOTONE)/im2 --nominal $(TWOTONE)/tt --samples $(TWOTONE_SAMPLES) --level $(TWOTONE_TOP); \
	} | tee $(TWOTONE)/two_tone.txt
