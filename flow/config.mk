export DESIGN_NAME = wake_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(SCILA_ROOT)/rtl/wake_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# TRACKS AND ROUTING
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# CLOCK TREE
# Only the gated clock gets a tree. clk runs while en is low, and the tree that the flow built on it,
# with buffers to match the clock gate's insertion delay, drew 8.1 uA powered down at ff and 85 C.
# Leaves of 8 sinks at most, because the Liberty fanout limit of 8 binds the tree too.
export CTS_ARGS = -clk_nets gated_clk -no_insertion_delay -dont_use_dummy_load -buf_list sg13g2_buf_1 \
                  -sink_clustering_enable -sink_clustering_size 8 -distance_between_buffers 100 -repair_clock_nets

# FILL
# No decap cells in the fill, so the fill placed before detailed routing stays clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
