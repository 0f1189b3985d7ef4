# boostif build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/boostif.toml
TT_BENCHES = ac steps p1db power headroom noise density trim cmloop function function_tt model cosim logic flow

.PHONY: all tt test unit signoff roles plots clean box selfheat agreement cmloop-step

all: rtl

include rtl/rtl.mk
include layout/layout.mk
include trim/trim.mk
include model/model.mk
include flow/flow.mk

# Simulate the nominal macro at the typical corner and print each row with its limit and figure
tt: rtl gds
	@mkdir -p build
	@echo "== every bench at tt, nominal devices, 8 cores; log in build/tt.log"
	@$(SIGNOFF) sim $(CONFIG) $(TT_BENCHES) --corner tt --samples 0 -j 8 --out build/tt > build/tt.log 2>&1; \
	  status=$$?; grep -E "^(row |Not a sign-off)" build/tt.log; \
	  echo "The offset rows are judged over 30 mismatch samples at every corner by make signoff, and are left out here."; \
	  exit $$status

# Unit tests, the logic test, the whole sign-off, then the device roles of its netlists
test: unit logic-test signoff roles

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: rtl
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

# Tails, switches and DAC cells must be sg13_hv MOS, in the cells and in the extracted netlists
roles:
	$(PYTHON) tests/roles.py

clean:
	rm -rf build spec

# Datasheet curves from runs at tt (needs matplotlib); the PNG files are committed with this rule
CODES = 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
plots: rtl model gds
	@# codes above 0 miss the gain rows by design, so only a run that gave no value stops here
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --at code=$(CODES) --at vcm=1.8 -j 8 --out build/plots/codes > build/plots_codes.log \
	  || ! grep -q "not measured" build/plots_codes.log
	$(SIGNOFF) sim $(CONFIG) steps p1db --corner tt -j 2 --out build/plots/tt > build/plots_tt.log
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30 -j 8 --out build/plots/trim > build/plots_trim.log
	$(PYTHON) doc/plots.py build/plots doc
	$(MAKE) layout-plots

# Shortest bench of each block at the crossings of the box, process and passives crossed; outside CI
box: rtl gds
	$(PYTHON) benches/box.py

# One self-heating npn13G2: AC against its DC slope and transient gains; outside CI
selfheat:
	$(PYTHON) benches/selfheat.py

# Frequency from which AC and transient tones of the macro agree at tt, slow_cold and fast_hot; outside CI
agreement: rtl gds
	$(PYTHON) benches/agreement.py -j 2

# Common-mode loop margin from closed-loop steps at tt, against the AC figure; outside CI
cmloop-step: gds
	$(PYTHON) benches/cmloop_step.py
