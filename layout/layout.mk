# boostif drawn cells

PYTHON_EXE ?= python3
DRAWN = boostif_inpair_core boostif_dac_units boostif_gain2_core boostif_outbuf_core boostif_atten
LAYOUT_CONFIGS = $(DRAWN:%=signoff/%.toml)
LAYOUT_SOURCES = layout/draw.py layout/drawing.py layout/gain2_core.py layout/outbuf_core.py layout/atten.py

.PHONY: gds layout-signoff layout-plots

gds: $(DRAWN:%=build/gds/%.gds)

# Draw each cell on its own, one after the other, because the kit's PCells must not be
# placed by two runs at once
build/gds/boostif_inpair_core.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/draw.py boostif_inpair_core $@

build/gds/boostif_dac_units.gds: $(LAYOUT_SOURCES) | build/gds/boostif_inpair_core.gds
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/draw.py boostif_dac_units $@

build/gds/boostif_gain2_core.gds: $(LAYOUT_SOURCES) | build/gds/boostif_dac_units.gds
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/draw.py boostif_gain2_core $@

build/gds/boostif_outbuf_core.gds: $(LAYOUT_SOURCES) | build/gds/boostif_gain2_core.gds
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/draw.py boostif_outbuf_core $@

build/gds/boostif_atten.gds: $(LAYOUT_SOURCES) | build/gds/boostif_outbuf_core.gds
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/draw.py boostif_atten $@

# Sign off each drawn cell on its own, all at once, each into its own log and build folder; the
# logs are printed in turn and any cell that does not pass fails the target
layout-signoff: gds
	@mkdir -p build/layout-signoff; pids=""; \
	for config in $(LAYOUT_CONFIGS); do \
	  $(SIGNOFF) run $$config > build/layout-signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(LAYOUT_CONFIGS); do echo "signoff run $$config"; cat build/layout-signoff/$$(basename $$config .toml).log; done; \
	exit $$status

# The macro's benches simulate the extracted cells, so everything that runs them needs the GDS
signoff: gds layout-signoff
tt plots: gds

# Pictures of the drawn cells; the PNGs are committed with this rule
layout-plots: gds
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/layout_$${cell#boostif_}.png || exit 1; done
