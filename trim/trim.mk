# boostif production trim on the transistor macro

OFFSET ?= 8m
CORNER ?= tt
SEED ?=

.PHONY: trim-part

# Trim one simulated part with a known input offset, as a tester would
trim-part:
	$(PYTHON) -m trim --offset=$(OFFSET) --corner $(CORNER) $(if $(SEED),--seed $(SEED)) --input-referred
