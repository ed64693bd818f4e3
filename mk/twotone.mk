#------------------------------------------------------------------------------
# twotone.mk   Recorded two-tone runs and their tables
#------------------------------------------------------------------------------
# make two-tone          every run below, then the tables in build/twotone/two_tone.txt
# make two-tone-macro    the macro alone at the five corners and its verdict, build/twotone/macro.txt
# make two-tone-table    the tables again from the runs left in build/twotone/
# make two-tone-doc      doc/two-tone.md from those tables
# make two-tone-levels TWOTONE_STAGES=twotone_lna   one stage's level runs again
# Not in CI. A point that signoff reports void fails the target, and so does a missing figure.
# Each bench of each group runs into its own folder, build/twotone/GROUP/BENCH (log beside it).
# The drawn cells are simulated as their extracted netlists (char/ilorcn_twotone.toml).

TWOTONE         := build/twotone
TWOTONE_CONFIG  := char/ilorcn_twotone.toml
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
TWOTONE_DOC     := $(PYTHON) meas/two_tone_doc.py

# macro levels a corner: 2 dB steps, fewer at the edge corners; one macro point took about 80
# CPU-s on the extracted core in the run of doc/two-tone.md, so the 17 points take about 22
# CPU-minutes
TWOTONE_MACRO_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
TWOTONE_MACRO_tt      := -35,-33,-31,-29,-27
TWOTONE_MACRO_ss_cold := -33,-31,-29
TWOTONE_MACRO_ss_hot  := -33,-31,-29
TWOTONE_MACRO_ff_cold := -35,-33,-31
TWOTONE_MACRO_ff_hot  := -35,-33,-31
TWOTONE_MARGIN_UA     := 50
TWOTONE_COMMA   := ,

# signoff sim into GROUP/BENCH: run GROUP/BENCH BENCH ARGS...
TWOTONE_RUN = run() { out=$(TWOTONE)/$$1; log=$$out.log; shift; mkdir -p $$(dirname $$out); \
	  echo "two-tone: $$*"; TIMEFORMAT='time: wall %R s, cpu %U s'; \
	  { time $(SIGNOFF) sim $(TWOTONE_CONFIG) "$$@" -j $(TWOTONE_JOBS) --out $$out > $$log 2>&1; } 2>> $$log \
	    || { echo "error: signoff failed, see $$log" >&2; exit 1; }; \
	  ! grep -qE "$(TWOTONE_VOID)" $$log || { echo "error: a void point, see $$log" >&2; exit 1; }; }

.PHONY: two-tone two-tone-runs two-tone-gain two-tone-levels two-tone-inband two-tone-im2 two-tone-table
.PHONY: two-tone-macro two-tone-macro-runs two-tone-macro-table two-tone-doc
two-tone: two-tone-runs two-tone-macro-runs
	@$(MAKE) --no-print-directory two-tone-table two-tone-macro-table

two-tone-macro: two-tone-macro-runs
	@$(MAKE) --no-print-directory two-tone-macro-table

# run record: the command as typed, the commit and the date
TWOTONE_RECORD = mkdir -p $(TWOTONE); { echo "command = make $(MAKECMDGOALS) $(MAKEOVERRIDES)"; \
	  echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- char meas mk cells signoff || echo ' with local changes')"; \
	  echo "date = $$(date -u +%F)"; } >

two-tone-macro-runs:
	@$(TWOTONE_RECORD) $(TWOTONE)/macro.run
	@$(TWOTONE_RUN); $(foreach c,$(TWOTONE_MACRO_CORNERS),\
	  run macro/$(c)/twotone_macro twotone_macro --corner $(c) --at prf=$(TWOTONE_MACRO_$(c)) &&) true

# the verdict fails the target, after the table is written
two-tone-macro-table:
	@set -o pipefail; $(TWOTONE_MEAS) window --margin-ua $(TWOTONE_MARGIN_UA) \
	  $(foreach c,$(TWOTONE_MACRO_CORNERS),--corner $(c)=$(TWOTONE)/macro/$(c)=$(TWOTONE_MACRO_$(c))) \
	  | tee $(TWOTONE)/macro.txt

two-tone-runs:
	@$(TWOTONE_RECORD) $(TWOTONE)/record.run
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

two-tone-doc:
	$(TWOTONE_DOC) --root $(TWOTONE) --out doc/two-tone.md
