# Routed netlist with its antenna diodes

# Read by benches/power.py in OpenROAD: the flow's final database written as Verilog
# with every cell that has a signal pin. The flow's 6_final.v leaves out the router's
# antenna diodes, physical-only cells, while 6_final.spef wires them into their nets,
# so OpenSTA would lose the part of such a net behind the diode. Prints the diodes kept
# as "antenna_diodes = N".

foreach name {YP_ODB YP_NETLIST} {
  if {![info exists ::env($name)]} {
    error "routed_netlist.tcl: missing environment variable $name"
  }
}
if {![file exists $::env(YP_ODB)]} {
  error "routed_netlist.tcl: missing file $::env(YP_ODB)"
}
read_db $::env(YP_ODB)

# fillers, decaps and taps: no pin but the supplies
set removed {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set signal 0
    foreach mterm [$master getMTerms] {
      if {[$mterm getSigType] ni {POWER GROUND}} {
        set signal 1
      }
    }
    if {!$signal} {
      lappend removed [$master getName]
    }
  }
}

set diodes 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_ANTENNACELL"} {
    incr diodes
  }
}
write_verilog -remove_cells $removed $::env(YP_NETLIST)
puts "antenna_diodes = $diodes"
