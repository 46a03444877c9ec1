# Logic power from one conversion's activity

foreach name {LIBERTY NETLIST VCD} {
  if {![info exists ::env($name)]} {
    error "missing environment variable $name"
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design yamber_phase_ctrl

# 75 MHz control clock and the ring at its 250 MHz centre
create_clock -name clk -period 13.333 [get_ports clk]
create_clock -name clk_cco -period 4.0 [get_ports clk_cco]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks clk_cco]

# activity from the gate-level simulation of the conversion
puts "reading activity from $::env(VCD)"
read_vcd -scope yamber_phase_power_tb/dut $::env(VCD)
sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
puts $annotation

# stop unless every pin took its activity from the VCD
if {![regexp {unannotated\s+(\d+)} $annotation -> unannotated] || $unannotated != 0} {
  error "activity not annotated from the VCD"
}

report_power

# design_power lists internal, switching, leakage and total power in W
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "logic_power_mw = %.4f" [expr {$total * 1000.0}]]
puts "logic_power_mw is a Liberty estimate (typical 1.2 V 25 C cells, activity from the gate-level VCD), not a transistor simulation"

# Power by group, to find the largest cost. A register belongs to the block whose
# net its output drives (counter., trim_counter., divider.; every other register runs
# at 75 MHz); the clock gates are the clock tree of the synthesized netlist, which has
# no clock buffers yet; a gate goes to the divider when its output net is the divider's,
# and every other gate is control logic.
proc power_group {inst} {
  set ref [get_property $inst ref_name]
  if {$ref eq "sg13g2_lgcp_1"} {
    return "clock gates (clock tree)"
  }
  set q [get_pins -quiet -of_objects $inst -filter "name == Q"]
  if {[llength $q] == 1} {
    set net [get_full_name [get_nets -of_objects $q]]
    if {[string match "counter.*" $net]} { return "clk_cco counter domain flops" }
    if {[string match "trim_counter.*" $net]} { return "clk_cco TRIM domain flops" }
    if {[string match "divider.*" $net]} { return "divider registers" }
    return "75 MHz registers"
  }
  foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
    if {[string match "divider.*" [get_full_name [get_nets -of_objects $pin]]]} {
      return "divider logic"
    }
  }
  return "control logic"
}

array set group_mw {}
array set group_cells {}
foreach inst [get_cells *] {
  set group [power_group $inst]
  set mw [expr {[lindex [sta::instance_power $inst [sta::cmd_scene]] 3] * 1000.0}]
  if {![info exists group_mw($group)]} {
    set group_mw($group) 0.0
    set group_cells($group) 0
  }
  set group_mw($group) [expr {$group_mw($group) + $mw}]
  incr group_cells($group)
}
set grouped 0.0
foreach group [lsort [array names group_mw]] {
  puts [format "power_group %-30s %5d cells %8.4f mW" $group $group_cells($group) $group_mw($group)]
  set grouped [expr {$grouped + $group_mw($group)}]
}
puts [format "power_group_sum_mw = %.4f" $grouped]
