#------------------------------------------------------------------------------
# model.mk   Real-number model: its run for sign-off and its testbench
#------------------------------------------------------------------------------
# Included by the top Makefile, run from the repository root.

MODEL_BUILD := build/model
MODEL_SRC   := model/ilorcn_model.sv model/ilorcn_model_bench.svh
MODEL_CASE  := tests/cases/model_case.params
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: model model-test model-tb-test model-case-test

# vvp build/model/ilorcn_model_run.vvp +params=FILE prints the model's figures
model: $(MODEL_BUILD)/ilorcn_model_run.vvp

$(MODEL_BUILD)/ilorcn_model_run.vvp: model/ilorcn_model_run.sv $(MODEL_SRC) | $(MODEL_BUILD)
	$(IVERILOG) -g2012 -I model -s ilorcn_model_run -o $@ model/ilorcn_model_run.sv model/ilorcn_model.sv

$(MODEL_BUILD)/ilorcn_model_tb.vvp: tb/ilorcn_model_tb.sv $(MODEL_SRC) | $(MODEL_BUILD)
	$(IVERILOG) -g2012 -I model -s ilorcn_model_tb -o $@ tb/ilorcn_model_tb.sv model/ilorcn_model.sv

model-test: model-tb-test model-case-test

# Fails unless the bench closes with "N passed, 0 failed".
model-tb-test: $(MODEL_BUILD)/ilorcn_model_tb.vvp
	$(VVP) -n $< | tee $(MODEL_BUILD)/ilorcn_model_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(MODEL_BUILD)/ilorcn_model_tb.log

# The run on the known-answer case, then on garbled copies of it, which must fail.
model-case-test: $(MODEL_BUILD)/ilorcn_model_run.vvp
	VVP=$(VVP) mk/model_case.sh $< $(MODEL_CASE) $(MODEL_CASE:.params=.expect) $(MODEL_BUILD)/case

$(MODEL_BUILD):
	mkdir -p $@
