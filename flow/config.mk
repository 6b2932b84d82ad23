# ----------------------------------------------------------------------------
# config.mk           stock-flow settings of nyala_ctrl
# ----------------------------------------------------------------------------

# ------------------------------------------------------------------ design --
export DESIGN_NAME        = nyala_ctrl
export DESIGN_NICKNAME    = nyala_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(NYALA_ROOT)/rtl/nyala_ctrl.sv
export SDC_FILE           = $(NYALA_ROOT)/flow/nyala_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------- corners --
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# --------------------------------------------------------------- floorplan --
# The platform's power ring needs a 17.5 um margin, so the die is much larger
# than the dozen registers.
export DIE_AREA           = 0 0 110 110
export CORE_AREA          = 17.5 17.5 92.5 92.5
export PLACE_DENSITY      = 0.5

# ------------------------------------------------------------ tree, routes --
# Liberty's fanout limit of 8 binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export MAKE_TRACKS        = $(NYALA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL      = $(NYALA_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
