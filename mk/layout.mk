#------------------------------------------------------------------------------
# layout.mk   GDS, pictures and extraction of the drawn cells
#------------------------------------------------------------------------------

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS := ilorcn_lna ilorcn_quad ilorcn_bias_ref ilorcn_mixio ilorcn_pwr
CORE         := ilorcn_core
GDS          := $(LAYOUT_CELLS:%=build/gds/%.gds) build/gds/$(CORE).gds
export KLAYOUT_PATH

# drawn cells and the assembled core
.PHONY: layout
layout: $(GDS)

build/gds/$(CORE).gds: layout/$(CORE).py layout/draw.py $(LAYOUT_CELLS:%=build/gds/%.gds)
	@mkdir -p build/tmp/$(CORE)
	TMPDIR=$(CURDIR)/build/tmp/$(CORE) klayout -zz -r $< -rd gds=build/gds -rd out=$@

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so each run gets a folder of its own to avoid a race between builds run at once.
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r $< -rd out=$@

# LU.b as the kit's rules write it, on every part of each NMOS active (layout/lu_check.py): the
# kit's DRC deck, which signoff runs, passes an active with any part near a tie
.PHONY: lu-check
lu-check: $(GDS)
	klayout -zz -r layout/lu_check.py -rd gds="$(GDS)"

# layout pictures
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/img/layout_%.png) doc/img/layout_$(CORE).png
.PHONY: layout-png
layout-png: $(LAYOUT_PNG)

doc/img/layout_%.png: build/gds/%.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# merged extraction
# The fingers of each MOS are merged back into one multi-finger device after extraction, because
# one PSP instance a finger made the transient benches two to three times slower. Every
# configuration names this merged netlist (signoff/parts/drawn.toml, [library] extracted).
PEX := $(LAYOUT_CELLS:%=build/pex/%.spice) build/pex/$(CORE).spice

.PHONY: pex
pex: $(PEX)

build/pex/%.spice: build/gds/%.gds layout/pex_merge.py cells/%.spice signoff/parts/extract.toml
	@mkdir -p build/pex
	$(SIGNOFF) extract signoff/parts/extract.toml $*
	python3 layout/pex_merge.py build/extracted/$*.spice $@

# the core's schematic includes its cells'
build/pex/$(CORE).spice: $(LAYOUT_CELLS:%=cells/%.spice)
