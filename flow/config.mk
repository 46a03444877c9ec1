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
# and a buffer distance for the root. No insertion delay: by default the tree
# counts the latency below each clock gate and delays the ungated flops to match
# the gated ones, which puts every clock gate's clock pin that much ahead of the
# flops that launch its enable. Without it each gate's clock pin and the flops on
# the same clock net arrive together; the counter's pairs are chained so that each
# gate's enable comes from the flops on its own clock net (rtl/yamber_phase_counter.sv).
# Clock buffers of drive 1 and 2 and no dummy loads: the buffers that the tree
# builder infers (sg13g2_buf_8 and buf_16, dummy loads of buf_8) took 0.361 of the
# routed logic's 0.761 mW (power bench, signoff sim of commit 15d45a4). Drive 1 alone
# misses hold and the TRIM divider's pulse width; roots of drive 4 can stop the repair
# after global routing in OpenROAD's required-time search (flow/post_cts.tcl).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -distance_between_buffers 100 -sink_clustering_size 8 \
                  -no_insertion_delay -buf_list {sg13g2_buf_1 sg13g2_buf_2} \
                  -dont_use_dummy_load

# trees only on clock nets with more than 8 sinks and on the TRIM clocks (flow/pre_cts.tcl)
export PRE_CTS_TCL = $(YP_FLOW_DIR)/pre_cts.tcl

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

# repair after global routing, with the whole constraints (divided TRIM clocks
# included): it runs to its end in this version, and it is the first repair that
# sees the quarter-rate TRIM domain, whose tree without insertion delay needs a few
# hold buffers at the fast corner
export SKIP_INCREMENTAL_REPAIR = 0

# the calibration source's switch drivers (cal_p, cal_n, cal_dump) built as three
# copies of one register, buffer and port, side by side on the bottom edge, so the
# skew between cal_p's and cal_n's edges stays within the 10 ps of design review
# case R10 (flow/cal_switches.tcl): the ports before the pin placer runs, the
# registers and port buffers once global placement has put the buffers in
export PRE_IO_PLACEMENT_TCL  = $(YP_FLOW_DIR)/cal_switches.tcl
export POST_GLOBAL_PLACE_TCL = $(YP_FLOW_DIR)/cal_switches.tcl
