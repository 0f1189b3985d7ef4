# boostif production trim on the transistor macro

OFFSET ?= 8m
CORNER ?= tt
SEED ?=

.PHONY: trim-part

# Trim one simulated part with a known input offset, as a tester would
trim-part:
	$(PYTHON) -m trim --offset=$(OFFSET) --corner $(CORNER) $(if $(SEED),--seed $(SEED)) --input-referred

# Trimmed offset over 300 samples at slow_cold and fast_hot with the population's own seed; outside CI
POPULATION_SAMPLES ?= 300
POPULATION_SEED ?= 17
POPULATION_JOBS ?= 8
POPULATION_CORNERS ?= slow_cold fast_hot

.PHONY: population
population: rtl gds
	$(PYTHON) benches/population.py --samples $(POPULATION_SAMPLES) --seed $(POPULATION_SEED) \
	  -j $(POPULATION_JOBS) $(foreach corner,$(POPULATION_CORNERS),--corner $(corner))
