# boostif_ctrl OpenROAD flow

.PHONY: flow

# Synthesise, place and route boostif_ctrl in build/flow and print its slack and violations
flow:
	$(PYTHON) flow/flow.py
