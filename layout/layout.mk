# boostif drawn core

PYTHON_EXE ?= python3
LAYOUT_CONFIGS = signoff/boostif_inpair_core.toml signoff/boostif_dac_units.toml signoff/boostif_atten.toml

.PHONY: gds layout-signoff layout-plots

gds: build/gds/boostif_inpair_core.gds build/gds/boostif_dac_units.gds build/gds/boostif_atten.gds

# Draw each cell on its own; the second waits for the first because the kit's PCells
# must not be placed by two runs at once
build/gds/boostif_inpair_core.gds: layout/draw.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/draw.py boostif_inpair_core $@

build/gds/boostif_dac_units.gds: layout/draw.py | build/gds/boostif_inpair_core.gds
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/draw.py boostif_dac_units $@

build/gds/boostif_atten.gds: layout/draw.py layout/drawing.py layout/atten.py | build/gds/boostif_dac_units.gds
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/draw.py boostif_atten $@

# Sign off each drawn cell on its own
layout-signoff: gds
	@for config in $(LAYOUT_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# The macro's benches simulate the extracted core, so everything that runs them needs the GDS
signoff: gds layout-signoff
tt plots: gds

# Pictures of the drawn cells; the PNGs are committed with this rule
layout-plots: gds
	$(PYTHON_EXE) layout/plot.py build/gds/boostif_inpair_core.gds doc/layout_inpair_core.png
	$(PYTHON_EXE) layout/plot.py build/gds/boostif_dac_units.gds doc/layout_dac_units.png
	$(PYTHON_EXE) layout/plot.py build/gds/boostif_atten.gds doc/layout_atten.png
