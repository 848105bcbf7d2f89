# decoder8 on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../../rtl)

export DESIGN_NAME = decoder8
export DESIGN_NICKNAME = decoder8
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/thermometer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export CORNERS = slow fast

# Size the core from the cells, with no margin, because there is no ring.
# The rails and wells then reach 0.22 and 0.24 um past the die, and the
# script moves the layout's lower-left corner to the origin.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 0.5
export CORE_MARGIN = 0
export PLACE_DENSITY = 0.7

# Buffer the segment lines alone. Without the buffer T7 would be the D7
# net itself, two pins on one net.
export BUFFER_PORTS_ARGS = -outputs

# Metal1 rails and Metal4 straps, with no ring
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# Code inputs on the bottom edge and segment lines on the top edge
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# The platform's tracks have x and y swapped against the tech LEF
export MAKE_TRACKS = $(FLOW_DIR)/../make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/../fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
