SEQUENCER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(SEQUENCER_DIR)/../..)
STDCELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY CORNERS
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# FLOORPLAN
# The platform's TopMetal stripes need a core of more than 53.6 um each way
# (PDN-0185). The core is 125 sites by 16 rows, and its corners sit on the site
# grid, so the tracks below line up with the cell pins.
export DIE_AREA = 0 0 95.52 98.28
export CORE_AREA = 17.76 18.9 77.76 79.38
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Hold is repaired with 0.1 ns to spare, because the figures come from
# sessions with one corner loaded, which can differ from the flow's own timing.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl
# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQUENCER_DIR)/fill.tcl
