# boostif_ctrl on ihp-sg13g2

export DESIGN_NAME = boostif_ctrl
export DESIGN_NICKNAME = boostif_ctrl
export PLATFORM = ihp-sg13g2

BOOSTIF_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
BOOSTIF_ROOT := $(patsubst %/,%,$(dir $(BOOSTIF_FLOW)))

export VERILOG_FILES = $(BOOSTIF_ROOT)/rtl/boostif_ctrl.sv
export SDC_FILE = $(BOOSTIF_FLOW)/boostif_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC also goes under a name of its own
export BOOSTIF_SDC = $(BOOSTIF_FLOW)/boostif_ctrl.sdc

# Repair both corners, not the flow's default one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Repair after the tree from the re-read SDC, so that port delays see propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BOOSTIF_FLOW)/post_cts.tcl

# Liberty allows a fanout of 8, which binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid
export MAKE_TRACKS = $(BOOSTIF_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(BOOSTIF_FLOW)/fastroute.tcl

# Fill with filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
