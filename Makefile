# boostif build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/boostif.toml
TT_BENCHES = ac steps p1db power headroom noise density trim function_tt

.PHONY: all tt test unit signoff plots clean box

all: rtl

include rtl/rtl.mk
include layout/layout.mk
include trim/trim.mk
include model/model.mk
include flow/flow.mk

# Simulate the macro at the typical corner and print its figures
tt: rtl
	@for bench in $(TT_BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt | grep -E "^($$bench tt|row )" || exit 1; \
	done

# Unit tests, the logic test, then the whole sign-off
test: unit logic-test signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: rtl
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec

# Datasheet plot from a steps run at tt (needs matplotlib); the PNG is committed with this rule
plots:
	$(SIGNOFF) sim $(CONFIG) steps --corner tt
	$(PYTHON) doc/plot_gain.py build/signoff/boostif.sim.steps/spec/steps/tt doc/gain_codes_tt.png

# Shortest bench of each block at the crossings of the box, process and passives crossed; outside CI
box: rtl gds
	$(PYTHON) benches/box.py
