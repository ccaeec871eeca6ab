# ----------------------------------------------------------------------
# config.mk    ORFS settings of the routed block
# ----------------------------------------------------------------------

BLOCK_HOME  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AXSTIL_HOME := $(abspath $(BLOCK_HOME)/../..)

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

export DESIGN_NAME = axstil_block
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_HOME)/block.v
export SDC_FILE      = $(BLOCK_HOME)/constraint.sdc

# The netlist is taken as synthesised, so every instance reaches the
# floorplan as written.
export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/block.v
export POST_SYNTH_TCL      = $(BLOCK_HOME)/dont_touch.tcl

# ----------------------------------------------------------------------
# Axstil library
# ----------------------------------------------------------------------

# The site LEF must come before the cells that name DoubleHeightSite.
AXSTIL_SITES := $(AXSTIL_HOME)/build/lef/axstil_sites.lef

export ADDITIONAL_LEFS     = $(AXSTIL_SITES) \
                             $(filter-out $(AXSTIL_SITES),$(wildcard $(AXSTIL_HOME)/build/lef/*.lef))
export ADDITIONAL_GDS      = $(wildcard $(AXSTIL_HOME)/build/gds/*.gds)

# The platform builds its Liberty list from ADDITIONAL_TYP_LIBS.
export ADDITIONAL_LIBS     = $(AXSTIL_HOME)/build/lib/axstil_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# The kit's power ring and TopMetal straps need a core of about 100 um,
# which leaves the utilisation low for a block this small.
export CORE_UTILIZATION   = 10
export ADDITIONAL_SITES   = DoubleHeightSite
export POST_FLOORPLAN_TCL = $(BLOCK_HOME)/check_rows.tcl

# The adders run Metal2 and Metal3 across their rails, where the via
# stacks under the TopMetal1 straps would short them, so no cell is
# placed under a strap.
export POST_PDN_TCL = $(BLOCK_HOME)/strap_blockages.tcl

# ----------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------

export PLACE_DENSITY = 0.60

# Decap cells are left out because they break the kit's DRC rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
