# After clock tree synthesis: a root buffer for each divided TRIM clock, the SDC again
# with propagated clocks, then timing repair and legal placement
#
# The divided clocks are defined on these buffers' outputs, not on the toggle flops'
# own outputs: a clock defined on a flop's output makes that flop's toggle path
# (output, inverter, input) a path whose data is the clock, where the hold repair stops.

if {![info exists ::env(YP_SDC)] || ![file exists $::env(YP_SDC)]} {
  error "post_cts.tcl: YP_SDC does not name the constraint file"
}

proc yp_clock_root_buffer {net_name buffer_name} {
  set net [get_nets $net_name]
  if {[llength $net] != 1} {
    error "post_cts.tcl: no net $net_name"
  }
  set q [get_pins -of_objects $net -filter "direction == output"]
  if {[llength $q] != 1} {
    error "post_cts.tcl: $net_name has no single driver"
  }
  set flop [get_cells -of_objects $q]
  # the flop's own toggle path stays on its output; every other load is the clock's
  set toggle_cone [get_fanin -to [get_pins -of_objects $flop -filter "name == D"] -only_cells -flat -levels 2]
  set loads {}
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    if {[get_cells -of_objects $pin] ni $toggle_cone} {
      lappend loads $pin
    }
  }
  if {[llength $loads] == 0} {
    error "post_cts.tcl: $net_name drives no clock load"
  }
  set box [[odb::get_block] findInst [get_full_name $flop]]
  set location [$box getLocation]
  insert_buffer -buffer_cell sg13g2_buf_8 -net $net -load_pins $loads \
    -buffer_name $buffer_name -net_name ${buffer_name}_net \
    -location [list [expr {[lindex $location 0] / 1000.0}] [expr {[lindex $location 1] / 1000.0}]]
  # the buffer now drives the first load; it takes the exact name that the SDC reads
  set buffer_pin [get_pins -of_objects [get_nets -of_objects [lindex $loads 0]] -filter "direction == output"]
  set buffer [[odb::get_block] findInst [get_full_name [get_cells -of_objects $buffer_pin]]]
  if {$buffer eq "NULL" || [string first $buffer_name [$buffer getName]] != 0} {
    error "post_cts.tcl: no buffer $buffer_name inserted after [get_full_name $flop]"
  }
  $buffer rename $buffer_name
  # the repair below would take it out again
  set_dont_touch [get_cells $buffer_name]
  puts "clock root buffer $buffer_name after [get_full_name $flop], [llength $loads] loads"
}

yp_clock_root_buffer trim_counter.half    yp_trim_half_root
yp_clock_root_buffer trim_counter.quarter yp_trim_quarter_root

set ::clock_tree_built 1

# OpenROAD's repair_timing stops with a failed assertion in its required-time search
# (sta::RequiredCmp::requiredsSave) whenever the divided TRIM clocks are defined, so
# the repair runs with the constraints read without them: the quarter-rate domain is
# left as it was built, and the final report times it with them
set ::yp_without_divided_clocks 1
set divided [get_clocks -quiet {clk_trim_half clk_trim_quarter}]
if {[llength $divided] > 0} {
  delete_generated_clock $divided
}
source $::env(YP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

# the whole constraints again, for the rest of the flow
set ::yp_without_divided_clocks 0
source $::env(YP_SDC)
