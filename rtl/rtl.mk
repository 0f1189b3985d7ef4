# boostif control logic build and test

IVERILOG ?= iverilog
VVP ?= vvp

CTRL_SOURCES = rtl/boostif_ctrl.sv rtl/boostif_ctrl_cosim.sv
CTRL_TESTBENCH = tests/logic/boostif_ctrl_tb.sv

.PHONY: rtl logic-test

rtl: build/boostif_ctrl.vvp

# Build the image that d_cosim loads through ivlng
build/boostif_ctrl.vvp: $(CTRL_SOURCES)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -s boostif_ctrl_cosim -o $@ $(CTRL_SOURCES)

build/boostif_ctrl_tb.vvp: $(CTRL_SOURCES) $(CTRL_TESTBENCH)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -s boostif_ctrl_tb -o $@ $(CTRL_SOURCES) $(CTRL_TESTBENCH)

logic-test: build/boostif_ctrl_tb.vvp
	$(VVP) -n build/boostif_ctrl_tb.vvp

# Print the testbench's figures for sign-off; the row judges the failure count, so only a
# run that printed no count fails here
.PHONY: logic-figures
logic-figures: build/boostif_ctrl_tb.vvp
	@$(VVP) -n build/boostif_ctrl_tb.vvp > build/logic.log || true
	@cat build/logic.log
	@grep -q '^failures = ' build/logic.log
