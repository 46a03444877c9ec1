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
