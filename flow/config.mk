# ------------------------------------------------------------------------------
#  config.mk    stock-flow settings of the sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
#  Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC names its period through a variable, which the platform's own reading
# of the period misses.
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------
# The flow repairs one corner unless it is given both.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------
# The power ring needs a core of at least 100 um, 20 um inside the die. The
# core's corners sit on the rows (3.78 um) and on the 0.48 um by 0.42 um grid,
# so the floorplan keeps them and the tracks below meet the pins.

export DIE_AREA    = 0 0 141.12 144.90
export CORE_AREA   = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
#  Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
#  Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Global routing writes the clock back with a 50 % duty cycle (its reference
# SDC), so the constraints are read again after it. SDC_FILE is no longer set
# at that step, so the path goes under a name of its own.
export SEQUENCER_SDC         = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/constraints_again.tcl

export OR_SEED = 7

# ------------------------------------------------------------------------------
#  Fill
# ------------------------------------------------------------------------------
# The kit's DRC deck judges the density of Activ, GatPoly and every metal over
# the whole die (note "Fill of the sequencer's block", section 2).
#
# The core's empty sites take decoupling cells before the plain fillers (the
# platform's own list): their Activ and GatPoly bring the core to about half
# Activ, which the kit's Activ filler in the margin (flow/run.py) cannot
# make up alone.

export FILL_CELLS = sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1

# Metal fill (6_1_fill) with the project's densities. The platform sets
# FILL_CONFIG after this file is read, hence override. The stock step fills
# the core only; fill_margin.tcl fills the rest of the die first.
export USE_FILL = 1
override export FILL_CONFIG = $(FLOW_DIR)/fill.json
export PRE_DENSITY_FILL_TCL = $(FLOW_DIR)/fill_margin.tcl

# ------------------------------------------------------------------------------
#  DRC
# ------------------------------------------------------------------------------
# The kit's whole deck, filler, density and latch-up rules included. The
# platform's default is its minimal deck.

export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/sg13g2_maximal.lydrc
