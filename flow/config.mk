# rubato_ctrl through the stock flow on ihp-sg13g2

export DESIGN_NAME     = rubato_ctrl
export DESIGN_NICKNAME = rubato_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RUBATO_ROOT)/rtl/rubato_ctrl.sv
export SDC_FILE           = $(RUBATO_ROOT)/flow/rubato_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC_CLOCK_PERIOD_IN_PS comes from run.sh, because the period in the SDC
# comes from the environment and the platform cannot read it there.

# timing at the slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of about 100 um, far more than the block.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.35

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS   = $(RUBATO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(RUBATO_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b, so fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED   = 7
