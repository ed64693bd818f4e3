#------------------------------------------------------------------------------
# sweeps.mk   FCN and LO common-mode sweeps, not in CI
#------------------------------------------------------------------------------
# Each target writes its record (FCN_DOC, LOCM_DOC) from the table that it prints. For a check
# of a few points, give the points, the corners and a record outside doc/, for example
#   make fcn-sweep FCN_POINTS=7 FCN_CORNERS=tt FCN_DOC=build/sweeps/fcn-sweep.md

SWEEPS       := build/sweeps
JOBS         ?= 2
SIMDIR       := build/signoff/ilorcn.sim
FCN_POINTS   ?= 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
LOCM_POINTS  ?= 0.2,0.25,0.3,0.35,0.4,0.45
FCN_CORNERS  ?= ss_cold tt
LOCM_CORNERS ?= ss_cold ff_hot
FCN_DOC      ?= doc/fcn-sweep.md
LOCM_DOC     ?= doc/lo-cm-sweep.md
SWEEP_COMMA  := ,
count        = $(words $(subst $(SWEEP_COMMA), ,$(1)))

# void points
# signoff's status is not used, because a point that misses its row is a finding of the sweep
# and not an error. A void point (an ngspice error or no value) fails the sweep, and so does a
# point that mk/sweep_table.sh finds not run or without a figure.
VOID := gave no value|ngspice: Error

.PHONY: fcn-sweep lo-cm-sweep

# wake-up times against FCN
fcn-sweep: all
	@mkdir -p $(SWEEPS)
	@set -o pipefail; for corner in $(FCN_CORNERS); do \
	  $(SIGNOFF) sim -j $(JOBS) $(CONFIG) wakeup --corner $$corner --at fcn=$(FCN_POINTS) > $(SWEEPS)/fcn_$$corner.log 2>&1; \
	  ! grep -qE '$(VOID)' $(SWEEPS)/fcn_$$corner.log || { echo "error: a void point, see $(SWEEPS)/fcn_$$corner.log" >&2; exit 1; }; \
	  mk/sweep_table.sh $(SIMDIR).wakeup/spec/wakeup $$corner fcn $(call count,$(FCN_POINTS)) t_wake_us t_ready_us ready_margin_us || exit 1; \
	done | tee $(SWEEPS)/fcn_sweep.txt
	@$(PYTHON) meas/sweep_record.py fcn $(SWEEPS)/fcn_sweep.txt --out $(FCN_DOC)

# conversion against LO common mode
lo-cm-sweep: all
	@mkdir -p $(SWEEPS)
	@set -o pipefail; for corner in $(LOCM_CORNERS); do \
	  $(SIGNOFF) sim -j $(JOBS) $(CONFIG) conv --corner $$corner --at locm=$(LOCM_POINTS) > $(SWEEPS)/locm_$$corner.log 2>&1; \
	  ! grep -qE '$(VOID)' $(SWEEPS)/locm_$$corner.log || { echo "error: a void point, see $(SWEEPS)/locm_$$corner.log" >&2; exit 1; }; \
	  mk/sweep_table.sh $(SIMDIR).conv/spec/conv $$corner locm $(call count,$(LOCM_POINTS)) gain_db vcm_mv || exit 1; \
	  $(SIGNOFF) sim -j $(JOBS) $(CONFIG) offset --corner $$corner --samples 0 --at locm=$(LOCM_POINTS) > $(SWEEPS)/locm_dc_$$corner.log 2>&1; \
	  ! grep -qE '$(VOID)' $(SWEEPS)/locm_dc_$$corner.log || { echo "error: a void point, see $(SWEEPS)/locm_dc_$$corner.log" >&2; exit 1; }; \
	  mk/sweep_table.sh $(SIMDIR).offset/spec/offset $$corner locm $(call count,$(LOCM_POINTS)) vcm_dc_mv || exit 1; \
	done | tee $(SWEEPS)/lo_cm_sweep.txt
	@$(PYTHON) meas/sweep_record.py locm $(SWEEPS)/lo_cm_sweep.txt --out $(LOCM_DOC)
