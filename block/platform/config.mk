# Platform of the HatchSite library for OpenROAD-flow-scripts. hatch_sizer.block copies it into
# build/platform/ beside the kit's technology files and our own views.
export PROCESS = ihp-sg13g2

# technology from the kit, cells and site from us
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/hatch_site.lef
export ADDITIONAL_LEFS += $(sort $(filter-out %/sg13g2_tech.lef %/hatch_site.lef,$(wildcard $(PLATFORM_DIR)/lef/*.lef)))
export LIB_FILES = $(wildcard $(PLATFORM_DIR)/lib/*.lib)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# No fill cell is drawn yet, and the kit's fill and decap cells don't fit a 3.36 um row. The
# block fills its rows with tap_1 after routing instead (block/fill.tcl).
export FILL_CELLS =

# no buffers, ties or clock buffers in the library yet
export DONT_USE_CELLS =
export TIEHI_CELL_AND_PORT =
export TIELO_CELL_AND_PORT =
export MIN_BUF_CELL_AND_PORTS =

export PLACE_SITE = HatchSite
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl

export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/IHP_rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
