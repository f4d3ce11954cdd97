# Sequencer in the stock ORFS flow for ihp-sg13g2

export DESIGN_NAME     = leywake_sequencer
export DESIGN_NICKNAME = leywake_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/leywake_sequencer.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# time and repair at both corners, with the kit's own Liberty
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 7

# The power ring needs a core of at least 100 um, 20 um inside the die,
# although the sequencer fills only a small part of it.
export DIE_AREA      = 0 0 140.16 139.86
export CORE_AREA     = 20.16 20.16 120 119.7
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
