# Routed logic power

# Read by benches/power.py in OpenSTA: the flow's final netlist and its extracted
# parasitics on one Liberty, the clocks of syn/power.tcl propagated through the
# built trees, and every pin's activity from a VCD of that same netlist. Prints
#   the drivers that the SPEF leaves out, and those it leaves out in part
#   the activity annotation's counts, then each pin that the VCD does not annotate
#   cell INSTANCE CELL KIND ROOT WATTS       each instance and its total power
#   design_power_w = X
# KIND is register, clock_gate, tree (a buffer or inverter on the way to a
# register's or clock gate's clock pin), load (a dummy load of a tree) or logic;
# ROOT, for a tree cell or load, is the net at the root of its tree and the kind
# of the root's driver: port, clock_gate, register or logic; "- -" otherwise.

foreach name {YP_LIBERTY YP_NETLIST YP_SPEF YP_VCD YP_SCOPE} {
  if {![info exists ::env($name)]} {
    error "logic_power.tcl: missing environment variable $name"
  }
}
foreach name {YP_LIBERTY YP_NETLIST YP_SPEF YP_VCD} {
  if {![file exists $::env($name)]} {
    error "logic_power.tcl: missing file $::env($name)"
  }
}

read_liberty $::env(YP_LIBERTY)
read_verilog $::env(YP_NETLIST)
link_design yamber_phase_ctrl
read_spef $::env(YP_SPEF)
report_parasitic_annotation -report_unannotated

# 75 MHz control clock and the ring at its 250 MHz centre, through the built trees
create_clock -name clk -period 13.333 [get_ports clk]
create_clock -name clk_cco -period 4.0 [get_ports clk_cco]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks clk_cco]
set_propagated_clock [all_clocks]

# activity of every pin; the unannotated ones are listed after the counts
puts "reading activity from $::env(YP_VCD)"
read_vcd -scope $::env(YP_SCOPE) $::env(YP_VCD)
report_activity_annotation -report_unannotated

report_power

# the driver pin of the net on a pin, or "" for a port's net
proc driver_pin {pin} {
  set net [get_nets -of_objects $pin]
  return [get_pins -quiet -of_objects $net -filter "direction == output"]
}

# tree cells by instance name, with their root net and its driver's kind
array set tree {}
proc root_of {pin} {
  set driver [driver_pin $pin]
  if {$driver eq ""} {
    return [list [get_full_name [get_nets -of_objects $pin]] port]
  }
  set inst [get_cells -of_objects $driver]
  set name [get_full_name $inst]
  if {[info exists ::tree($name)]} {
    return $::tree($name)
  }
  if {[get_property $inst is_buffer] || [get_property $inst is_inverter]} {
    set root [root_of [get_pins -of_objects $inst -filter "direction == input"]]
    set ::tree($name) $root
    return $root
  }
  if {[get_property $inst is_clock_gate]} {
    set kind clock_gate
  } elseif {[llength [get_pins -quiet -of_objects $inst -filter "is_register_clock == 1"]] > 0} {
    set kind register
  } else {
    set kind logic
  }
  return [list [get_full_name [get_nets -of_objects $driver]] $kind]
}

# each register's clock pin, and each clock gate's input that carries a clock
set sinks [get_pins -hierarchical -filter "is_register_clock == 1" *]
foreach gate [get_cells -filter "is_clock_gate == 1" *] {
  foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[llength [get_property $pin clocks]] > 0} {
      lappend sinks $pin
    }
  }
}
if {[llength $sinks] == 0} {
  error "logic_power.tcl: no clock pin found"
}
foreach pin $sinks {
  root_of $pin
}

# the nets of the trees, and the dummy loads that the tree builder hangs on them:
# buffers and inverters whose output drives nothing
array set clock_net {}
foreach pin $sinks {
  set clock_net([get_full_name [get_nets -of_objects $pin]]) 1
}
foreach name [array names tree] {
  set input [get_pins -of_objects [get_cells $name] -filter "direction == input"]
  set clock_net([get_full_name [get_nets -of_objects $input]]) 1
}
array set load {}
foreach inst [get_cells *] {
  set name [get_full_name $inst]
  if {[info exists tree($name)] || !([get_property $inst is_buffer] || [get_property $inst is_inverter])} {
    continue
  }
  set input [get_pins -of_objects $inst -filter "direction == input"]
  # an unconnected pin's net reads NULL
  set output [get_nets -quiet -of_objects [get_pins -of_objects $inst -filter "direction == output"]]
  if {$output ni {"" NULL} && ([llength [get_pins -quiet -of_objects $output -filter "direction == input"]] > 0
                               || [llength [get_ports -quiet -of_objects $output]] > 0)} {
    continue
  }
  if {[info exists clock_net([get_full_name [get_nets -of_objects $input]])]} {
    set load($name) [root_of $input]
  }
}

# every instance and its power (internal, switching, leakage, total in W)
set scene [sta::cmd_scene]
foreach inst [get_cells *] {
  set name [get_full_name $inst]
  set root "- -"
  if {[get_property $inst is_clock_gate]} {
    set kind clock_gate
  } elseif {[llength [get_pins -quiet -of_objects $inst -filter "is_register_clock == 1"]] > 0} {
    set kind register
  } elseif {[info exists tree($name)]} {
    set kind tree
    set root $tree($name)
  } elseif {[info exists load($name)]} {
    set kind load
    set root $load($name)
  } else {
    set kind logic
  }
  set watts [lindex [sta::instance_power $inst $scene] 3]
  puts [format "cell %s %s %s %s %s %.6e" $name [get_property $inst ref_name] $kind {*}$root $watts]
}
puts [format "design_power_w = %.6e" [lindex [sta::design_power $scene] 3]]
