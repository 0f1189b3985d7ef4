# boostif behavioural model

OPENVAF ?= openvaf

.PHONY: model

model: build/model/boostif.osdi

build/model/boostif.osdi: model/boostif.va
	@mkdir -p build/model
	$(OPENVAF) model/boostif.va -o $@

# The model bench runs inside sign-off, so build the model first
signoff tt: model

# Fit the model at tt and write the fit into the subcircuit's defaults
.PHONY: model-defaults model-crossings iip3 model-codes
model-defaults: model gds
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/model/defaults
	$(PYTHON) model/defaults.py build/model/defaults/spec/model/tt/model.params model/boostif_model.spice

# The shipped model, as it is, against the transistors at both crossings of the box
model-crossings: model gds
	BOOSTIF_MODEL_SHIPPED=1 $(SIGNOFF) sim $(CONFIG) model --corner tt --at vdd=2.75 --at temp=-40 --at vcm=1.7 \
	  -j 1 --out build/model/cross_cold
	BOOSTIF_MODEL_SHIPPED=1 $(SIGNOFF) sim $(CONFIG) model --corner tt --at vdd=2.25 --at temp=125 --at vcm=1.9 \
	  -j 1 --out build/model/cross_hot

# Records too long for CI, on the tt defaults or on a fitted file (make iip3 PARAMS=path)
iip3: model
	$(PYTHON) model/records.py iip3 $(if $(PARAMS),--params $(PARAMS))

model-codes: model
	$(PYTHON) model/records.py codes $(if $(PARAMS),--params $(PARAMS))
