# serial_load on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = serial_load
export DESIGN_NICKNAME = serial_load
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/serial_load.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Size the core from the synthesised cells. The platform's core margin of
# 17.5 um holds the TopMetal ring of the stock power grid, whose TopMetal2
# straps need a core at least 53.6 um wide (13.6 um offset and 40 um of
# straps). The register alone fills 53 um at 50 %, so it is placed at 45 %.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.7

# The platform's tracks have x and y swapped against the tech LEF
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
