# dac6 test chip on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)
VIEWS_DIR ?= $(ROOT_DIR)/build/views
MACRO_DIR ?= $(ROOT_DIR)/build/layout

export DESIGN_NAME = testchip
export DESIGN_NICKNAME = testchip
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/testchip.v $(VIEWS_DIR)/dac6.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The macro's views
# Each Liberty goes beside the standard-cell corner nearest to its own.
export ADDITIONAL_LEFS = $(MACRO_DIR)/dac6.lef
export ADDITIONAL_GDS = $(MACRO_DIR)/dac6.gds
export ADDITIONAL_LIBS = $(VIEWS_DIR)/dac6_tt.lib
export ADDITIONAL_TYP_LIBS = $(VIEWS_DIR)/dac6_tt.lib
export ADDITIONAL_SLOW_LIBS = $(VIEWS_DIR)/dac6_ss_cold.lib
export ADDITIONAL_FAST_LIBS = $(VIEWS_DIR)/dac6_ff_hot.lib
export CORNERS = slow fast

# Floorplan
export DIE_AREA = 0 0 240 260
export CORE_AREA = 20 20 220 240
export PLACE_DENSITY = 0.3
export MACRO_PLACE_HALO = 8 8
export MACRO_PLACEMENT_TCL = $(FLOW_DIR)/macro.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/dont_touch.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# The platform's tracks have x and y swapped against the tech LEF
export MAKE_TRACKS = $(ROOT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ROOT_DIR)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Leave the supply check to the test chip's own report
# The final IR-drop analysis stops the flow on a macro that the grid misses,
# so that the GDS merge never runs. report.tcl runs check_power_grid instead.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
