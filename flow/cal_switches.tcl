# The calibration source's switch drivers: cal_p, cal_n and cal_dump side by side
#
# cal_p and cal_n switch the source in antiphase on one clk edge; the skew between
# their edges at the switches moves charge between the thermopile inputs, and the
# residual budget leaves about 10 ps for it (design review case R10). The arrivals
# at the ports differ by the drivers' rise/fall difference and by the loads on
# each path, so the three paths are built as copies of one another:
#
#   register  sg13g2_dfrbpq_2   row 1 above the core's bottom edge, side by side
#   buffer    sg13g2_buf_2      row 0, its input under the register's Q
#   port      Metal2, bottom    under the buffer's output
#
# Each slot is one register wide (13.44 um, 28 sites), so each path is the one
# before it moved by a slot: the same wires, the same loads. The register's
# dfrbpq_2 and the buffer's buf_2 are the pair whose rise and fall delays at the
# port's 10 fF differ least at both Liberty corners (0.3 ps slow, 1 ps fast on
# the routed layout where buf_1 behind dfrbpq_1 gave 8 ps slow).
#
# Sourced twice by the stock flow: before the pins are placed (PRE_IO_PLACEMENT_TCL),
# where it places the three ports, and after global placement (POST_GLOBAL_PLACE_TCL),
# where the port buffers exist and it sizes and places the registers and buffers.

set yp_cal_ports    {cal_p cal_n cal_dump}
set yp_cal_register sg13g2_dfrbpq_2
set yp_cal_buffer   sg13g2_buf_2
# slot pitch: one register
set yp_cal_pitch    13.44
# from a slot's left edge: the buffer (its A under the register's Q at 12.44 to
# 13.15 um), and the port (on the 0.48 um track under the buffer's X)
set yp_cal_buffer_dx 10.56
set yp_cal_port_dx   11.52
# the size that the pin placer gives a Metal2 pin
set yp_cal_pin_size  {0.2 0.72}

proc yp_um {dbu} { return [expr {$dbu / double([[odb::get_block] getDefUnits])}] }
proc yp_dbu {um} { return [expr {round($um * [[odb::get_block] getDefUnits])}] }

# the cell that drives an odb net
proc yp_net_driver {net} {
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} {
      return [$iterm getInst]
    }
  }
  error "cal_switches.tcl: net [$net getName] has no driver"
}

# the register behind a port, through the buffer and inverter that may follow it
proc yp_port_register {port} {
  set inst [yp_net_driver [[[odb::get_block] findBTerm $port] getNet]]
  for {set level 0} {$level < 3} {incr level} {
    if {[[$inst getMaster] findMTerm CLK] ne "NULL"} {
      return $inst
    }
    set inst [yp_net_driver [[$inst findITerm A] getNet]]
  }
  error "cal_switches.tcl: no register behind $port"
}

# the port buffer that buffer_ports put before a port, or nothing yet
proc yp_port_buffer {port} {
  set inst [yp_net_driver [[[odb::get_block] findBTerm $port] getNet]]
  if {[string match sg13g2_buf_* [[$inst getMaster] getName]]} {
    return $inst
  }
  return ""
}

set block [odb::get_block]
set rows [$block getRows]
set row0 [lindex $rows 0]
set row1 [lindex $rows 1]
set y0 [lindex [$row0 getOrigin] 1]
set y1 [lindex [$row1 getOrigin] 1]
if {$y1 <= $y0} {
  error "cal_switches.tcl: the second row is not above the first"
}

if {[yp_port_buffer cal_p] eq ""} {
  # before pin placement: the slots centred on where the registers were placed
  set sum 0.0
  foreach port $yp_cal_ports {
    set sum [expr {$sum + [lindex [[yp_port_register $port] getLocation] 0]}]
  }
  set site [[$row0 getSite] getWidth]
  set x0 [expr {[yp_um [expr {round($sum / 3.0 / $site) * $site}]] - $yp_cal_pitch}]
  set core [$block getCoreArea]
  set x0 [expr {max($x0, [yp_um [$core xMin]])}]
  set x0 [expr {min($x0, [yp_um [$core xMax]] - 3 * $yp_cal_pitch)}]
  set i 0
  foreach port $yp_cal_ports {
    set x [expr {$x0 + $i * $yp_cal_pitch + $yp_cal_port_dx}]
    place_pin -pin_name $port -layer Metal2 -location [list $x 0.0] -pin_size $yp_cal_pin_size \
      -force_to_die_boundary
    puts "cal_switches.tcl: $port at x = $x um on the bottom edge"
    incr i
  }
} else {
  # after global placement: registers and buffers under their ports, the slots
  # counted from cal_p's
  set box [[lindex [[$block findBTerm cal_p] getBPins] 0] getBBox]
  set x0 [expr {[yp_um [expr {([$box xMin] + [$box xMax]) / 2}]] - $yp_cal_port_dx}]
  set i 0
  foreach port $yp_cal_ports {
    set register [yp_port_register $port]
    set buffer [yp_port_buffer $port]
    set x [expr {$x0 + $i * $yp_cal_pitch}]
    set box [[lindex [[$block findBTerm $port] getBPins] 0] getBBox]
    set port_x [yp_um [expr {([$box xMin] + [$box xMax]) / 2}]]
    if {abs($port_x - $x - $yp_cal_port_dx) > 0.001} {
      error "cal_switches.tcl: $port at x = $port_x um is not in its slot"
    }
    replace_cell [get_cells [$register getName]] $yp_cal_register
    replace_cell [get_cells [$buffer getName]] $yp_cal_buffer
    $register setOrient [$row1 getOrient]
    $register setLocation [yp_dbu $x] $y1
    $register setPlacementStatus FIRM
    $buffer setOrient [$row0 getOrient]
    $buffer setLocation [yp_dbu [expr {$x + $yp_cal_buffer_dx}]] $y0
    $buffer setPlacementStatus FIRM
    # the repair keeps its hands off the buffer; the register cannot be kept so,
    # as the clock tree must connect its clock pin, and the repair has no reason to
    # touch it (8.8 ns of setup slack to the port, no slew or load limit near)
    set_dont_touch [get_cells [$buffer getName]]
    puts "cal_switches.tcl: $port register [$register getName] and buffer [$buffer getName] at x = $x um"
    incr i
  }
}
