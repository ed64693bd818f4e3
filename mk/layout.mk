# make layout: the drawn cells, each by its own KLayout script (layout/NAME.py) from the kit's PCells
# (library SG13_dev), into build/gds/NAME.gds; GDS is built, never committed.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
LAYOUT_CELLS := ilorcn_lna ilorcn_quad ilorcn_bias_ref ilorcn_bias_vr
GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)

.PHONY: layout
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	klayout -zz -r $< -rd out=$@

# pictures of the drawn cells for the documentation (committed, made from the GDS by this rule)
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/img/layout_%.png)
.PHONY: layout-png
layout-png: $(LAYOUT_PNG)

doc/img/layout_%.png: build/gds/%.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# The macro's benches simulate each drawn cell's extraction with the fingers of each MOS merged
# back into one multi-finger device (layout/pex_merge.py): one PSP instance a finger made the
# transient benches two to three times slower. Every configuration names this merged netlist,
# the cells' own too (signoff/parts/drawn.toml, [library] extracted).
PEX := $(LAYOUT_CELLS:%=build/pex/%.spice)

.PHONY: pex
pex: $(PEX)

build/pex/%.spice: build/gds/%.gds layout/pex_merge.py cells/%.spice signoff/parts/extract.toml
	@mkdir -p build/pex
	$(SIGNOFF) extract signoff/parts/extract.toml $*
	python3 layout/pex_merge.py build/extracted/$*.spice $@
