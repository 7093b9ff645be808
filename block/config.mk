# hatch_block on the HatchSite platform that `python3 -m hatch_sizer.block run` assembles in build/platform/
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HATCH_ROOT := $(patsubst %/,%,$(dir $(BLOCK_DIR)))

export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(HATCH_ROOT)/build/platform
export DESIGN_NAME = hatch_block
export DESIGN_NICKNAME = hatch_block

# The netlist is already made of our cells, so it goes past Yosys as it is.
export VERILOG_FILES = $(BLOCK_DIR)/hatch_block.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/hatch_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# Metal2 tracks sit at 0.24 um in every 0.48 um site and a row is eight 0.42 um Metal1 tracks, so
# the core starts on a whole number of sites and rows.
export DIE_AREA = 0 0 57.60 40.32
export CORE_AREA = 4.80 6.72 52.80 33.60
export PLACE_DENSITY = 0.65

# Every instance stays as written (block/keep.tcl). The library has no buffer, tie cell or clock
# buffer yet, and the resizer and clock_tree_synthesis stop at once without them (RSZ-0022,
# RSZ-0110), so those steps are left out (block/no_buffers.tcl). The floorplan's repair_timing is
# one of them, and the deprecated REMOVE_ABC_BUFFERS is the only switch that replaces it, with a
# remove_buffers that finds nothing to remove here.
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl
export REMOVE_ABC_BUFFERS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $(BLOCK_DIR)/no_buffers.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/no_buffers.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# no antenna diode in the library
export SKIP_ANTENNA_REPAIR = 1

# tap_1 as fill, after routing
export POST_DETAIL_ROUTE_TCL = $(BLOCK_DIR)/fill.tcl
