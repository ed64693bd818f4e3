#------------------------------------------------------------------------------
# rcn.mk   RCN coupling-factor sweep of the schematic at tt
#------------------------------------------------------------------------------

RCN_DIR   := build/rcn
RCN_KIT   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
RCN_CELLS := cells/ilorcn_coils.spice cells/ilorcn_lna.spice cells/ilorcn_quad.spice cells/ilorcn_mixio.spice

.PHONY: rcn-sweep
rcn-sweep: benches/rcn_sweep.sp $(RCN_CELLS)
	@test -n "$(PDK_ROOT)" || { echo "rcn-sweep: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(RCN_DIR)

# ngspice init
# The kit's osdi lines name $PDK_ROOT/$PDK, so they are copied with the path written out into
# a .spiceinit in build/rcn, which ngspice reads through SPICE_USERINIT_DIR.
	@printf 'set num_threads=1\n' > $(RCN_DIR)/.spiceinit
	@grep '^osdi' $(RCN_KIT)/.spiceinit | sed 's|$$PDK_ROOT/$$PDK|$(PDK_ROOT)/ihp-sg13g2|' >> $(RCN_DIR)/.spiceinit
	@test $$(grep -c '^osdi' $(RCN_DIR)/.spiceinit) -eq 4 || { echo "rcn-sweep: kit osdi lines not found"; exit 1; }

# run deck
	@{ echo '* rcn_sweep run deck: schematic, tt (1.2 V, 27 C, res_typ, cap_typ)'; \
	   echo '.lib $(RCN_KIT)/models/cornerMOSlv.lib mos_tt'; \
	   echo '.lib $(RCN_KIT)/models/cornerRES.lib res_typ'; \
	   echo '.lib $(RCN_KIT)/models/cornerCAP.lib cap_typ'; \
	   echo '.temp 27'; \
	   for f in $(RCN_CELLS); do echo ".include $$f"; done; \
	   echo '.include benches/rcn_sweep.sp'; echo '.end'; } > $(RCN_DIR)/run.sp

# simulation
	@SPICE_USERINIT_DIR=$(CURDIR)/$(RCN_DIR) ngspice -b $(RCN_DIR)/run.sp > $(RCN_DIR)/run.log 2>&1 \
	  || { echo "rcn-sweep: ngspice failed, see $(RCN_DIR)/run.log"; exit 1; }
	@! grep -qiE '^error|timestep too small|singular matrix' $(RCN_DIR)/run.log \
	  || { echo "rcn-sweep: simulation error, see $(RCN_DIR)/run.log"; exit 1; }

# table and its checks
	@grep '^rcn' $(RCN_DIR)/run.log | sed 's/^rcn_row //; s/^rcn_op //; s/^rcn //' | tee $(RCN_DIR)/rcn_sweep.txt
	@test $$(grep -c '^rcn_row 0\.[0-9]* [0-9]' $(RCN_DIR)/run.log) -eq 15 \
	  || { echo "rcn-sweep: expected 15 rows of k"; exit 1; }
	@! grep -qi 'nan' $(RCN_DIR)/rcn_sweep.txt || { echo "rcn-sweep: nan in the table"; exit 1; }
