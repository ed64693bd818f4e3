#------------------------------------------------------------------------------
# sweeps.mk   FCN and LO common-mode sweeps, not in CI
#------------------------------------------------------------------------------

SWEEPS      := build/sweeps
JOBS        ?= 2
SIMDIR      := build/signoff/ilorcn.sim
FCN_POINTS  := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
LOCM_POINTS := 0.2,0.25,0.3,0.35,0.4,0.45

# void points
# signoff's status is not used, because a point that misses its row is a finding of the sweep
# and not an error. A void point (an ngspice error or no value) fails the sweep, and so does a
# point that mk/sweep_table.sh finds not run or without a figure.
VOID := gave no value|ngspice: Error

.PHONY: fcn-sweep lo-cm-sweep

# wake-up times against FCN
fcn-sweep: all
	@mkdir -p $(SWEEPS)
	@set -o pipefail; for corner in ss_cold tt; do \
	  $(SIGNOFF) sim -j $(JOBS) $(CONFIG) wakeup --corner $$corner --at fcn=$(FCN_POINTS) > $(SWEEPS)/fcn_$$corner.log 2>&1; \
	  ! grep -qE '$(VOID)' $(SWEEPS)/fcn_$$corner.log || { echo "error: a void point, see $(SWEEPS)/fcn_$$corner.log" >&2; exit 1; }; \
	  mk/sweep_table.sh $(SIMDIR).wakeup/spec/wakeup $$corner fcn 16 t_wake_us t_ready_us ready_margin_us || exit 1; \
	done | tee $(SWEEPS)/fcn_sweep.txt

# conversion against LO common mode
lo-cm-sweep: all
	@mkdir -p $(SWEEPS)
	@set -o pipefail; for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim -j $(JOBS) $(CONFIG) conv --corner $$corner --at locm=$(LOCM_POINTS) > $(SWEEPS)/locm_$$corner.log 2>&1; \
	  ! grep -qE '$(VOID)' $(SWEEPS)/locm_$$corner.log || { echo "error: a void point, see $(SWEEPS)/locm_$$corner.log" >&2; exit 1; }; \
	  mk/sweep_table.sh $(SIMDIR).conv/spec/conv $$corner locm 6 gain_db vcm_mv || exit 1; \
	  $(SIGNOFF) sim -j $(JOBS) $(CONFIG) offset --corner $$corner --samples 0 --at locm=$(LOCM_POINTS) > $(SWEEPS)/locm_dc_$$corner.log 2>&1; \
	  ! grep -qE '$(VOID)' $(SWEEPS)/locm_dc_$$corner.log || { echo "error: a void point, see $(SWEEPS)/locm_dc_$$corner.log" >&2; exit 1; }; \
	  mk/sweep_table.sh $(SIMDIR).offset/spec/offset $$corner locm 6 vcm_dc_mv || exit 1; \
	done | tee $(SWEEPS)/lo_cm_sweep.txt
