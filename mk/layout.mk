#------------------------------------------------------------------------------
# layout.mk   GDS, pictures and extraction of the drawn cells
#------------------------------------------------------------------------------

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS := ilorcn_lna ilorcn_quad ilorcn_bias_ref ilorcn_bias_vr ilorcn_pwr
GDS          := $(LAYOUT_CELLS:%=build/gds/%.gds)
export KLAYOUT_PATH

# drawn cells
.PHONY: layout
layout: $(GDS)

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so each run gets a folder of its own to avoid a race between builds run at once.
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r $< -rd out=$@

# layout pictures
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/img/layout_%.png)
.PHONY: layout-png
layout-png: $(LAYOUT_PNG)

doc/img/layout_%.png: build/gds/%.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# merged extraction
# The fingers of each MOS are merged back into one multi-finger device after extraction, because
# one PSP instance a finger made the transient benches two to three times slower. Every
# configuration names this merged netlist (signoff/parts/drawn.toml, [library] extracted).
PEX := $(LAYOUT_CELLS:%=build/pex/%.spice)

.PHONY: pex
pex: $(PEX)

build/pex/%.spice: build/gds/%.gds layout/pex_merge.py cells/%.spice signoff/parts/extract.toml
	@mkdir -p build/pex
	$(SIGNOFF) extract signoff/parts/extract.toml $*
	python3 layout/pex_merge.py build/extracted/$*.spice $@
