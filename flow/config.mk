# ------------------------------------------------------------------------------
# config.mk    ORFS configuration of the trim search
# ------------------------------------------------------------------------------

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# both Liberty corners, slow 1.08 V 125 C and fast 1.32 V -40 C
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# About 50 cells. The core is kept over 54 um wide, because the platform's
# TopMetal2 straps fail on a narrower one (PDN-0185).
export CORE_UTILIZATION  = 22
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6

# tracks, routing and clock tree within the Liberty fanout limit of 8
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill, since they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
