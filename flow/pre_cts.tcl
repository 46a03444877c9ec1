# Clock nets for the tree builder
#
# Read by the stock flow before clock tree synthesis (PRE_CTS_TCL). A tree goes only on a
# clock net with more fanout than the Liberty limit of 8, and on the TRIM clocks, which
# run up to 1.25 GHz: a clock gate or the clk_cco port drives a smaller net directly, so
# the counter domain's busy nets of two to four sinks carry no buffers. With a tree on every
# clock net, three sg13g2_buf_2 at least, the routed logic read 0.431 mW, 0.030 of it on
# clk_cco's tree of two sinks and 0.028 on the counter domain's gated clock of three; with
# trees only where the fanout needs them, 0.357 mW (power bench, signoff sim at typical on
# commit edfd1c4 and with this script on it).

set yp_max_direct_fanout 8

# sinks of a net: every input pin on it
proc yp_sink_count {net} {
  return [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
}

set yp_clock_roots {}
foreach port {clk clk_cco} {
  lappend yp_clock_roots [get_nets $port]
}
foreach gate [get_cells -quiet -filter "ref_name == sg13g2_lgcp_1" *] {
  lappend yp_clock_roots [get_nets -of_objects [get_pins -of_objects $gate -filter "name == GCLK"]]
}

set yp_tree_nets {}
foreach net $yp_clock_roots {
  set name [get_full_name $net]
  set sinks [yp_sink_count $net]
  if {$sinks > $yp_max_direct_fanout || [string match "trim_clk" $name]} {
    lappend yp_tree_nets $name
  }
  puts [format "clock net %-40s %3d sinks%s" $name $sinks \
          [expr {[lsearch -exact $yp_tree_nets $name] >= 0 ? ", tree" : ""}]]
}
# the TRIM divider's clocks, from its two toggle flops
foreach net {trim_counter.half trim_counter.quarter} {
  if {[llength [get_nets -quiet $net]] != 1} {
    error "pre_cts.tcl: no net $net"
  }
  lappend yp_tree_nets $net
}

set ::env(CTS_ARGS) "$::env(CTS_ARGS) -clk_nets {$yp_tree_nets}"
puts "clock tree synthesis on [llength $yp_tree_nets] nets: $yp_tree_nets"
