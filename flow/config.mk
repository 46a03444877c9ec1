# Stock OpenROAD flow settings for yamber_phase_ctrl on ihp-sg13g2
# Read by flow/run.sh as DESIGN_CONFIG; YP_NETLIST and YP_FLOW_DIR come from it.

export DESIGN_NAME     = yamber_phase_ctrl
export DESIGN_NICKNAME = yamber_phase_ctrl
export PLATFORM        = ihp-sg13g2

# the project's own synthesis (syn/synth.tcl): its latch-based clock gates are
# sg13g2_lgcp_1 cells, which the platform keeps out of its own synthesis
export SYNTH_NETLIST_FILES = $(YP_NETLIST)
export SDC_FILE            = $(YP_FLOW_DIR)/constraint.sdc
# the same file under a name of the flow's own, read again once the tree is built
export YP_SDC              = $(YP_FLOW_DIR)/constraint.sdc

# repair and time at both Liberty corners: slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS = slow fast

# about 26,500 um2 of cells
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# hold repaired with a margin; setup repaired with none
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# Liberty's fanout limit of 8 binds the clock tree: clusters of 8 sinks at most,
# and a buffer distance for the root
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# the clock tree's timing repair runs after the SDC is read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(YP_FLOW_DIR)/post_cts.tcl

# tracks on the cells' grid, and a global-routing layer adjustment of 0.3
export MAKE_TRACKS   = $(YP_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(YP_FLOW_DIR)/fastroute.tcl

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two threads at most
export NUM_CORES = 2

# no repair after global routing: OpenROAD's repair_timing stops on the divided TRIM
# clocks, which are defined again from clock tree synthesis on (flow/post_cts.tcl)
export SKIP_INCREMENTAL_REPAIR = 1
