# boostif behavioural model

OPENVAF ?= openvaf

.PHONY: model

model: build/model/boostif.osdi

build/model/boostif.osdi: model/boostif.va
	@mkdir -p build/model
	$(OPENVAF) model/boostif.va -o $@

# The model bench runs inside sign-off, so build the model first
signoff tt: model
