# ============================================================================
# config.mk    OpenROAD flow settings of the wake-up sequencer
# ============================================================================
DESIGN_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(DESIGN_DIR)/../..)

# ---------------------------------------------------------------- design
export DESIGN_NAME     = wakeseq
export DESIGN_NICKNAME = wakeseq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wakeseq.sv
export SDC_FILE      = $(DESIGN_DIR)/wakeseq.sdc

# ---------------------------------------------------------------- corners
# The kit's Liberty is a later revision than the platform's copy, and the
# bench times with it, so the flow reads it too.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---------------------------------------------------------------- floorplan
# Nine rows of 72 sites
export DIE_AREA      = 0 0 42.24 41.58
export CORE_AREA     = 3.84 3.78 38.40 37.80
export PLACE_DENSITY = 0.60

# ---------------------------------------------------------------- supplies
export PDN_TCL           = $(DESIGN_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = DVDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0

# ---------------------------------------------------------------- routing
# The platform's tracks miss the cells' pin grid, so own tracks and a
# smaller global routing capacity are given.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# The gate's AND drives the eight flip-flops and its own latch directly,
# because 16 MHz needs no tree and a tree's buffers leak in power-down. CTS
# is given the CLK net alone, whose only sink is the AND, so it inserts
# nothing. The nine loads are one over the Liberty default fanout of 8,
# which the final report lists, while transition and load stay well within
# the kit's limits.
export CTS_ARGS = -clk_nets clk -repair_clock_nets

# ---------------------------------------------------------------- repair
# No port buffers and no hold margin, because every added cell leaks in
# power-down. Hold is still repaired to 0 ns, which no path needs without a
# clock tree.
export DONT_BUFFER_PORTS = 1
export HOLD_SLACK_MARGIN = 0

# ---------------------------------------------------------------- fill
# Decap cells break rule M1.b, so fill cells alone are used. They are placed
# ahead of detailed routing, where the router sees them.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL  = $(DESIGN_DIR)/fill.tcl
