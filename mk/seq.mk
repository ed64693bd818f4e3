#------------------------------------------------------------------------------
# seq.mk   Sequencer: d_cosim image, kit cells, bench and flow
#------------------------------------------------------------------------------

SEQ_BUILD   := build/seq
SEQ_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_KIT_V   := $(SEQ_KIT)/verilog/sg13g2_stdcell.v $(SEQ_KIT)/verilog/sg13g2_udp.v
SEQ_RTL     := rtl/ilorcn_seq.sv
IVERILOG    ?= iverilog
VVP         ?= vvp
YOSYS       ?= yosys

.PHONY: seq seq-test seq-gl-test

seq: $(SEQ_BUILD)/ilorcn_seq.vvp $(SEQ_BUILD)/ilorcn_seq.spice

# d_cosim image: the wrapper with one input and one output vector, over the RTL and the
# kit's clock-gate model.
$(SEQ_BUILD)/ilorcn_seq.vvp: rtl/ilorcn_seq_cosim.sv $(SEQ_RTL) | $(SEQ_BUILD)
	$(IVERILOG) -g2012 -s ilorcn_seq_cosim -o $@ rtl/ilorcn_seq_cosim.sv $(SEQ_RTL) $(SEQ_KIT_V)

# Synthesis to the kit's standard cells (typical Liberty), written as a SPICE netlist.
# The .SUBCKT line must keep the port order of cells/ilorcn_seq_cosim.spice.
SEQ_PORTS := .SUBCKT ilorcn_seq EN CLK FCN0 FCN1 FCN2 FCN3 PD FC READY VDD VSS
$(SEQ_BUILD)/ilorcn_seq.spice: syn/ilorcn_seq.tcl $(SEQ_RTL) | $(SEQ_BUILD)
	$(YOSYS) -q -l $(SEQ_BUILD)/yosys.log -c syn/ilorcn_seq.tcl
	@grep -qx '$(SEQ_PORTS)' $@ || { echo "$@: port order differs from: $(SEQ_PORTS)"; rm -f $@; exit 1; }
	@! grep -Eq '^[VRLCE]' $@ || { echo "$@: non-cell element in the netlist"; rm -f $@; exit 1; }

# Gate-level run of the same bench on the synthesised netlist (kit Verilog models).
seq-gl-test: $(SEQ_BUILD)/ilorcn_seq.spice
	$(IVERILOG) -g2012 -DGATE_LEVEL -s ilorcn_seq_tb -o $(SEQ_BUILD)/ilorcn_seq_gl_tb.vvp tb/ilorcn_seq_tb.sv $(SEQ_BUILD)/ilorcn_seq_syn.v $(SEQ_KIT_V)
	$(VVP) -n $(SEQ_BUILD)/ilorcn_seq_gl_tb.vvp | tee $(SEQ_BUILD)/ilorcn_seq_gl_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(SEQ_BUILD)/ilorcn_seq_gl_tb.log

$(SEQ_BUILD)/ilorcn_seq_tb.vvp: tb/ilorcn_seq_tb.sv $(SEQ_RTL) | $(SEQ_BUILD)
	$(IVERILOG) -g2012 -s ilorcn_seq_tb -o $@ tb/ilorcn_seq_tb.sv $(SEQ_RTL) $(SEQ_KIT_V)

# Fails unless the bench closes with "N passed, 0 failed".
seq-test: $(SEQ_BUILD)/ilorcn_seq_tb.vvp
	$(VVP) -n $< | tee $(SEQ_BUILD)/ilorcn_seq_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(SEQ_BUILD)/ilorcn_seq_tb.log

$(SEQ_BUILD):
	mkdir -p $@

# Figures of the Icarus bench for the sign-off's command bench seq_sim: failed checks and
# outputs unknown after reset. Fails (non-zero) when the bench does not run to its closing line.
.PHONY: seq-figures
seq-figures: $(SEQ_BUILD)/ilorcn_seq_tb.vvp
	@$(VVP) -n $< > $(SEQ_BUILD)/ilorcn_seq_tb.log 2>&1 || { echo "error: the sequencer's bench did not run"; exit 1; }
	@line=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(SEQ_BUILD)/ilorcn_seq_tb.log) || { echo "error: no closing line in $(SEQ_BUILD)/ilorcn_seq_tb.log"; exit 1; }; \
	 unk=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(SEQ_BUILD)/ilorcn_seq_tb.log); \
	 test -n "$$unk" || { echo "error: no unknown_outputs line in $(SEQ_BUILD)/ilorcn_seq_tb.log"; exit 1; }; \
	 echo "failures = $$(echo $$line | sed 's/^[0-9]* passed, \([0-9]*\) failed$$/\1/')"; \
	 echo "checks_passed = $$(echo $$line | sed 's/ passed.*//')"; \
	 echo "unknown_outputs = $$unk"

# The sequencer through the kit's stock OpenROAD flow (flow/), every output in build/seq_flow.
# Prints the routed layout's worst setup and hold slack over the slow and fast corners and the
# detailed router's violations, for the sign-off's command bench seq_flow; fails (non-zero) when
# the flow or a timing run fails or a figure is missing.
SEQ_FLOW_GDS := build/seq_flow/results/ihp-sg13g2/ilorcn_seq/base/6_final.gds

.PHONY: seq-flow seq-flow-png
seq-flow:
	@flow/seq_flow.sh

# Picture of the routed layout for doc/blocks/seq.md, from the last seq-flow run.
seq-flow-png:
	@test -s $(SEQ_FLOW_GDS) || { echo "error: no $(SEQ_FLOW_GDS); run make seq-flow first"; exit 1; }
	klayout -zz -r layout/plot_layout.py -rd gds=$(SEQ_FLOW_GDS) -rd png=doc/img/layout_ilorcn_seq.png
