# readout core layout

# Sizes come from the netlist at run time. To add a device, put its
# instance path (xgm/xmnew) in one row of the floorplan below; its nets,
# w, l and ng are read from analog/*.spice and its wires are generated.

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
set netlists {analog/core.spice analog/gm_stage.spice analog/cco.spice analog/level_shifter.spice}
set top_cell core

# floorplan, bottom to top: region, then rows of instance paths
# A path listed k times is drawn as k equal units of ng/k fingers; "dummy"
# is one finger of its right-hand neighbour, tied off;
# "-" leaves a slot empty. A flipped row shares the slots and the channel of
# the upright row below it.
set floorplan {
    passives {
        resistor_cap {xgm/xrb xgm/xcb}
    }
    bias {
        bias_n {xgm/xmb1 xgm/xmb2 xgm/xmo1 xgm/xmo2 xgm/xmo3 xgm/xms2 xgm/xms3 xgm/xmen2 xgm/xmen3 xgm/xinv1}
        bias_p {xgm/xmb3 xgm/xmb4 xgm/xms1 xgm/xmen1 xgm/xinv2 xgm/xmfs xgm/xmpr xgm/xmsrc xgm/xmtail}
        half_top {xgm/xmh1}
        half_bottom {xgm/xmh2}
        follower {xgm/xmf}
    }
    first_stage {
        pair_low {dummy xgm/xm1 xgm/xm2 dummy}
        pair_high {dummy xgm/xm2 xgm/xm1 dummy}
        mirror {dummy xgm/xm3s xgm/xm3 xgm/xm4 xgm/xm3 xgm/xm4s dummy}
        second_stage {dummy xgm/xm5 xgm/xm5r xgm/xm5 dummy xgm/xm6 xgm/xm6r xgm/xm6 dummy}
    }
    ring {
        ring_n {xls/xa1 xls/xd2 xls/xd3 dummy xcco/xn1 xcco/xn2 xcco/xn3 dummy xls/xrn xls/xa2 - xls/xi1n xls/xi2n xls/xi3n}
        ring_p {- - - dummy xcco/xp1 xcco/xp2 xcco/xp3 dummy xls/xrp xls/xa3 xls/xa4 xls/xi1p xls/xi2p xls/xi3p}
    }
}

# rows drawn upside down, so that their gates and drains face the row below
set flipped_rows {ring_p}

# PMOS rows whose well is tied to a net other than vdd
set well_nets {half_top ccol half_bottom xgm/half follower xgm/ncas}

# wide nets: track and trunk width in um
set wide_nets {vdd 0.8 vss 0.8 ccol 0.6}

# ring nodes: kept apart from other tracks and trunks, in um
set spaced_nets {ring1 1.2 ring2 1.2 ring3 1.2}

# rules used by the router, in um
set grid 0.005
set cut 0.2
set pad 0.3
set column_pad 0.36
set stub_width 0.26
set track_width 0.3
set track_space 0.3
set trunk_start 0.3
set trunk_space 0.4
set device_gap 0.6
set row_gap 0.8
set tap_height 0.5
set tap_gap 0.6

if {[catch {

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# via of one cut with pads on both metals
proc via {level x y {size 0} {landing 0} {landing_y 0}} {
    global cut pad
    if {$size == 0} {set size $cut}
    if {$landing == 0} {set landing [expr {$size + $pad - $cut}]}
    if {$landing_y == 0} {set landing_y $landing}
    set lower [expr {$level}]
    set upper [expr {$level + 1}]
    set half [expr {$size / 2.0}]
    set mx [expr {$landing / 2.0}]
    set my [expr {$landing_y / 2.0}]
    rect m$lower [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect m$upper [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc net_space {net} {
    global spaced_nets track_space
    if {[dict exists $spaced_nets $net]} {return [dict get $spaced_nets $net]}
    return $track_space
}

proc net_width {net} {
    global wide_nets track_width
    if {[dict exists $wide_nets $net]} {return [dict get $wide_nets $net]}
    return $track_width
}

# netlist

proc spice_value {text} {
    set text [string tolower $text]
    if {![regexp {^([-+0-9.e]+)(meg|[fpnumk])?} $text -> number suffix]} {
        error "bad value '$text'"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    return [expr {$number * [dict get $scale $suffix]}]
}

proc read_subckts {files} {
    global root
    set subckts [dict create]
    foreach file $files {
        set handle [open [file join $root $file]]
        set lines {}
        foreach line [split [read $handle] "\n"] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    dict set subckts $current ports [lrange $words 2 end]
                    dict set subckts $current instances {}
                }
                .ends {set current ""}
                x* {
                    if {$current eq ""} continue
                    set nodes {}
                    set params [dict create]
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] > 0} {
                            lassign [split $word =] key value
                            dict set params $key $value
                        } else {
                            lappend nodes $word
                        }
                    }
                    set model [lindex $nodes end]
                    set nodes [lrange $nodes 0 end-1]
                    set instances [dict get $subckts $current instances]
                    lappend instances [list [lindex $words 0] $model $nodes $params]
                    dict set subckts $current instances $instances
                }
            }
        }
    }
    return $subckts
}

# flatten into devices: path -> {model nets params}
proc flatten {subckts name prefix netmap devicesVar} {
    upvar $devicesVar devices
    foreach instance [dict get $subckts $name instances] {
        lassign $instance inst model nodes params
        set nets {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets "$prefix$node"
            }
        }
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nets]} {error "$prefix$inst: port count differs from $model"}
            set childmap [dict create]
            foreach port $ports net $nets {dict set childmap $port $net}
            flatten $subckts $model "$prefix$inst/" $childmap devices
        } else {
            dict set devices "$prefix$inst" [list $model $nets $params]
        }
    }
}

puts "reading netlist"
set subckts [read_subckts $netlists]
set top_ports [dict get $subckts $top_cell ports]
set identity [dict create]
foreach port $top_ports {dict set identity $port $port}
set devices [dict create]
flatten $subckts $top_cell "" $identity devices

# wire loads are estimates for the schematic only
foreach path [dict keys $devices] {
    if {[lindex [dict get $devices $path] 0] eq "cparasitic"} {dict unset devices $path}
}
puts "[dict size $devices] devices to draw"

# device cells

# start from an empty folder: a cell left from an earlier run would be loaded
set mag_dir [file join $out_dir mag]
file delete -force $mag_dir
file mkdir $mag_dir
cd $mag_dir

proc cell_name {path unit} {
    return "[string map {/ _} $path]_$unit"
}

# read the rectangles of a saved cell, in um, by layer
proc cell_rects {name} {
    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} {set scale 0.005}
    set rects [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    return $rects
}

proc draw_cell {name generator parameters} {
    set defaults [sg13g2::${generator}_defaults]
    set parameters [dict merge $defaults $parameters]
    if {[catch {set parameters [sg13g2::${generator}_check $parameters]} message]} {
        error "$name: $generator check failed: $message"
    }
    load $name -silent
    box values 0 0 0 0
    if {[catch {sg13g2::${generator}_draw $parameters} message]} {
        error "$name: $message"
    }

    # the generators leave Magic in internal units
    units microns
    save $name
    select top cell
    set bbox [box values]
    return $bbox
}

# pins: {net side x y layer}; side is up or down, the channel that it joins
# (gate, top, bottom and strap pins carry their own shapes)
proc mos_pins {name nets nf} {
    global column_pad
    lassign $nets drain gate source bulk
    set rects [cell_rects $name]
    set columns {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $rects $layer]} {set columns [dict get $rects $layer]}
    }
    set columns [lsort -real -index 0 $columns]
    if {[llength $columns] != $nf + 1} {error "$name: [llength $columns] contact columns for $nf fingers"}
    set pins {}
    set sources {}
    set index 0
    foreach column $columns {
        lassign $column x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]

        # pads stay below the contact's top, clear of the gate's contact bar
        if {$index % 2 == 0} {
            set y [expr {$y1 - $column_pad / 2.0}]
            lappend pins [list $drain up $x $y m1]
        } else {
            set y [expr {min($y0, $y1 - $column_pad) + $column_pad / 2.0}]
            lappend pins [list $source down $x $y m1]
            lappend sources $x
        }
        incr index
    }

    # gate via above the top contact bar, over a source column or, on a long
    # gate, over the gate itself
    set bar [lindex [lsort -real -index 1 [dict get $rects polycont]] end]
    lassign $bar gx0 gy0 gx1 gy1
    set gate_x [expr {($gx0 + $gx1) / 2.0}]
    set clear 1
    foreach column $columns {
        set cx [expr {([lindex $column 0] + [lindex $column 2]) / 2.0}]
        if {abs($cx - $gate_x) < 0.6} {set clear 0}
    }
    if {!$clear} {
        set best ""
        foreach x $sources {
            if {$best eq "" || abs($x - $gate_x) < abs($best - $gate_x)} {set best $x}
        }
        set gate_x $best
    }
    lappend pins [list $gate gate $gate_x $gy0 $gx0 $gx1 $gy1]
    return $pins
}

# join straight rsil segments in series; pins at the two free ends
proc rsil_chain {name first last segments} {
    set rects [cell_rects $name]
    set contacts [lsort -real -index 0 [dict get $rects polycont]]
    if {[llength $contacts] != 2 * $segments} {error "$name: [llength $contacts] end contacts for $segments segments"}
    set ends {}
    for {set i 0} {$i < $segments} {incr i} {
        set pair [lsort -real -index 1 [lrange $contacts [expr {2 * $i}] [expr {2 * $i + 1}]]]
        lappend ends $pair
    }
    set pins {}
    for {set i 0} {$i < $segments - 1} {incr i} {
        set which [expr {$i % 2 == 0 ? 1 : 0}]
        lassign [lindex $ends $i $which] x0 y0 x1 y1
        lassign [lindex $ends [expr {$i + 1}] $which] u0 v0 u1 v1
        lappend pins [list "" strap $x0 [expr {$y0 - 0.05}] $u1 [expr {$y1 + 0.05}]]
    }
    lassign [lindex $ends 0 0] x0 y0 x1 y1
    lappend pins [list $first down [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] m1]
    set free [expr {($segments - 1) % 2 == 0 ? 1 : 0}]
    set side [expr {$free ? "up" : "down"}]
    lassign [lindex $ends end $free] x0 y0 x1 y1
    lappend pins [list $last $side [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] m1]
    return $pins
}

# well net of a PMOS row
proc well_net {row} {
    global well_nets
    if {[dict exists $well_nets $row]} {return [dict get $well_nets $row]}
    return vdd
}

# bodies are drawn on the substrate (vss) or in the row's well
proc check_body {path model nets well} {
    set bodies [list sg13_lv_nmos {3 vss} sg13_lv_pmos [list 3 $well] rsil {2 vss}]
    if {![dict exists $bodies $model]} return
    lassign [dict get $bodies $model] pin body
    if {[lindex $nets $pin] ne $body} {error "$path: body on [lindex $nets $pin], but drawn on $body"}
}

# units of each path in the floorplan
set units [dict create]
set placed_paths {}
dict for {region rows} $floorplan {
    dict for {row paths} $rows {
        foreach path $paths {
            if {$path in {dummy -}} continue
            if {![dict exists $devices $path]} {error "floorplan row $row names $path, which is not in the netlist"}
            dict incr units $path
            if {[lsearch $placed_paths $path] < 0} {lappend placed_paths $path}
        }
    }
}
foreach path [dict keys $devices] {
    if {[lsearch $placed_paths $path] < 0} {error "$path is in the netlist but in no floorplan row"}
}

# finger width, length and fingers of one unit of a MOS path
proc mos_unit {path} {
    global devices units
    lassign [dict get $devices $path] model nets params
    set w [expr {[spice_value [dict get $params w]] * 1e6}]
    set l [expr {[spice_value [dict get $params l]] * 1e6}]
    set ng 1
    if {[dict exists $params ng]} {set ng [dict get $params ng]}
    if {[dict exists $params m] && [dict get $params m] != 1} {error "$path: m is not drawn, use ng"}
    # units split the fingers only: a narrower finger than the schematic's
    # moves the current ratios that the second stage depends on
    set count [dict get $units $path]
    if {$ng % $count != 0} {
        error "$path: ng=$ng does not split into $count units; give it more fingers in the schematic"
    }
    set nf [expr {$ng / $count}]
    set finger [expr {$w / $ng}]
    return [list [snap $finger] [snap $l] $nf]
}

puts "drawing device cells"
set unit_count [dict create]
set rows_drawn {}
dict for {region rows} $floorplan {
    dict for {row paths} $rows {
        set entries {}
        set position 0
        foreach path $paths {
            if {$path eq "-"} {
                lappend entries [list "" empty {0 0 0 0} {}]
                incr position
                continue
            }
            if {$path eq "dummy"} {
                # take the neighbour's finger and length
                set neighbour ""
                foreach other [lrange $paths $position end] {
                    if {$other ni {dummy -}} {set neighbour $other; break}
                }
                if {$neighbour eq ""} {
                    foreach other [lreverse [lrange $paths 0 $position]] {
                        if {$other ni {dummy -}} {set neighbour $other; break}
                    }
                }
                lassign [dict get $devices $neighbour] model nets params
                lassign [mos_unit $neighbour] finger l nf
                set tie [lindex $nets 3]
                set name [cell_name "dummy_$row" $position]
                set bbox [draw_cell $name $model [list w $finger l $l nf 1 topc 1 botc 0 \
                    conn_gates 0 gate_ring 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
                lappend entries [list $name $model $bbox [mos_pins $name [list $tie $tie $tie $tie] 1]]
                incr position
                continue
            }
            lassign [dict get $devices $path] model nets params
            check_body $path $model $nets [well_net $row]
            dict incr unit_count $path
            set unit [dict get $unit_count $path]
            set name [cell_name $path $unit]
            switch -- $model {
                sg13_lv_nmos - sg13_lv_pmos {
                    lassign [mos_unit $path] finger l nf
                    set conn [expr {$nf > 1 ? 1 : 0}]
                    set bbox [draw_cell $name $model [list w $finger l $l nf $nf topc 1 botc 0 \
                        conn_gates $conn gate_ring 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
                    set pins [mos_pins $name $nets $nf]
                }
                rsil {
                    # Magic extracts its own snake as one shorted device, so the
                    # segments are drawn straight and joined end to end on Metal1
                    set w [expr {[spice_value [dict get $params w]] * 1e6}]
                    set l [expr {[spice_value [dict get $params l]] * 1e6}]
                    set bends 0
                    if {[dict exists $params b]} {set bends [dict get $params b]}
                    set segments [expr {$bends + 1}]
                    set bbox [draw_cell $name rsil [list w [snap $w] l [snap $l] nx $segments guard 0 bar 0 vias 0 doports 0]]
                    set pins [rsil_chain $name [lindex $nets 0] [lindex $nets 1] $segments]
                }
                cap_cmim {
                    # 'guard 1' would make it a cap_rfcmim
                    set w [expr {[spice_value [dict get $params w]] * 1e6}]
                    set l [expr {[spice_value [dict get $params l]] * 1e6}]
                    set bbox [draw_cell $name cap_cmim [list w [snap $w] l [snap $l] doports 1]]
                    lassign $bbox bx0 by0 bx1 by1
                    set pins [list [list [lindex $nets 0] top 0 $by1 m6] [list [lindex $nets 1] bottom 0 $by0 m5]]
                }
                default {error "$path: no generator for $model"}
            }
            lappend entries [list $name $model $bbox $pins]
            incr position
        }
        lappend rows_drawn [list $region $row $entries]
    }
}

# placement and routing

load $top_cell -silent
units microns
box values 0 0 0 0

# channel tracks: net -> y, bottom to top, in the order given; a ring node
# keeps its wider space to its neighbours
proc place_tracks {order base} {
    global track_space
    set tracks [dict create]
    set y [expr {$base + $track_space}]
    set space $track_space
    foreach net $order {
        set width [net_width $net]
        set y [expr {$y - $space + max($space, [net_space $net])}]
        dict set tracks $net [snap [expr {$y + $width / 2.0}]]
        set space [net_space $net]
        set y [expr {$y + $width + $space}]
    }
    return [list $tracks [expr {$y - $base}]]
}

proc sort_nets {nets} {
    global spaced_nets
    set power {}
    set ring {}
    set other {}
    foreach net [lsort -unique $nets] {
        if {$net in {vss vdd}} {
            lappend power $net
        } elseif {[dict exists $spaced_nets $net]} {
            lappend ring $net
        } else {
            lappend other $net
        }
    }
    return [list $power $other $ring]
}

# one row's channel: ring nodes nearest the devices, supplies farthest
proc channel_order {stubs side} {
    set nets {}
    foreach stub $stubs {lappend nets [lindex $stub 0]}
    lassign [sort_nets $nets] power other ring
    if {$side eq "above"} {return [concat $ring $other $power]}
    return [concat $power $other $ring]
}

# channel between an upright row and the flipped row above it: nets of the
# lower row at the bottom, nets of both in the middle, nets of the upper row
# at the top. Of two nets of both, the one with an upper stub within reach of
# a lower stub of the other goes above it, so that no two Metal2 stubs meet.
# Returns "" when no such order exists.
proc shared_order {lower upper} {
    set lower_nets {}
    set upper_nets {}
    foreach stub $lower {lappend lower_nets [lindex $stub 0]}
    foreach stub $upper {lappend upper_nets [lindex $stub 0]}
    set both {}
    set lower_only {}
    set upper_only {}
    foreach net [lsort -unique [concat $lower_nets $upper_nets]] {
        if {$net in $lower_nets && $net in $upper_nets} {
            lappend both $net
        } elseif {$net in $lower_nets} {
            lappend lower_only $net
        } else {
            lappend upper_only $net
        }
    }
    set under [dict create]
    foreach net $both {dict set under $net {}}
    foreach stub $lower {
        lassign $stub low_net low_x
        if {$low_net ni $both} continue
        foreach other $upper {
            lassign $other up_net up_x
            if {$up_net ni $both || $up_net eq $low_net} continue
            if {abs($low_x - $up_x) < 0.5} {dict lappend under $up_net $low_net}
        }
    }
    set middle {}
    set left $both
    while {[llength $left]} {
        set picked ""
        foreach net $left {
            set ready 1
            foreach below [dict get $under $net] {if {$below ni $middle} {set ready 0}}
            if {$ready} {set picked $net; break}
        }
        if {$picked eq ""} {return ""}
        lappend middle $picked
        set left [lsearch -all -inline -not -exact $left $picked]
    }
    lassign [sort_nets $lower_only] power other ring
    set bottom [concat $power $other $ring]
    lassign [sort_nets $upper_only] power other ring
    return [concat $bottom $middle $ring $other $power]
}

# rows: check and flip where asked
puts "placing rows"
set rows_info {}
foreach drawn $rows_drawn {
    lassign $drawn region row entries
    set models {}
    foreach entry $entries {
        if {[lindex $entry 1] ne "empty"} {lappend models [lindex $entry 1]}
    }
    set is_mos [string match sg13_lv_* [lindex $models 0]]
    set is_pmos [string match sg13_lv_pmos [lindex $models 0]]
    foreach model $models {
        if {[string match sg13_lv_* $model] != $is_mos} {error "row $row mixes MOS and passive devices"}
        if {$is_mos && [string match sg13_lv_pmos $model] != $is_pmos} {error "row $row mixes NMOS and PMOS"}
    }

    set flip [expr {[lsearch $flipped_rows $row] >= 0}]
    if {$flip} {
        if {!$is_mos} {error "row $row: only MOS rows can be flipped"}
        set flipped {}
        foreach entry $entries {
            lassign $entry name model bbox pins
            lassign $bbox bx0 by0 bx1 by1
            set turned {}
            foreach pin $pins {
                set side [lindex $pin 1]
                if {$side eq "gate"} {
                    lassign $pin net side gx bar_y0 bar_x0 bar_x1 bar_y1
                    set pin [list $net gate $gx [expr {-$bar_y1}] $bar_x0 $bar_x1 [expr {-$bar_y0}] flipped]
                } else {
                    lset pin 1 [expr {$side eq "up" ? "down" : "up"}]
                    lset pin 3 [expr {-[lindex $pin 3]}]
                }
                lappend turned $pin
            }
            lappend flipped [list $name $model [list $bx0 [expr {-$by1}] $bx1 [expr {-$by0}]] $turned]
        }
        set entries $flipped
    }
    lappend rows_info [dict create region $region row $row entries $entries flip $flip \
        is_mos $is_mos is_pmos $is_pmos]
}

# x positions; a flipped row takes the slots of the upright row below it,
# so that the two halves of an inverter stand one over the other
set count [llength $rows_info]
for {set i 0} {$i < $count} {incr i} {
    set lower [lindex $rows_info $i]
    set paired [expr {$i + 1 < $count && [dict get $lower is_mos] && ![dict get $lower flip]
        && [dict get [lindex $rows_info [expr {$i + 1}]] flip]}]
    set group [list [dict get $lower entries]]
    if {$paired} {lappend group [dict get [lindex $rows_info [expr {$i + 1}]] entries]}
    set slots 0
    foreach entries $group {set slots [expr {max($slots, [llength $entries])}]}
    set x 1.5
    set positions {}
    for {set k 0} {$k < $slots} {incr k} {
        set left ""
        set right ""
        foreach entries $group {
            set entry [lindex $entries $k]
            if {$entry eq "" || [lindex $entry 1] eq "empty"} continue
            lassign [lindex $entry 2] bx0 by0 bx1 by1
            if {$left eq "" || $bx0 < $left} {set left $bx0}
            if {$right eq "" || $bx1 > $right} {set right $bx1}
        }
        if {$left eq ""} {
            lappend positions $x
            set x [expr {$x + 1.0}]
            continue
        }
        set origin_x [snap [expr {$x - $left}]]
        lappend positions $origin_x
        set x [expr {$origin_x + $right + $device_gap}]
    }
    set row_right [expr {$x - $device_gap + 1.0}]
    foreach member [expr {$paired ? [list $i [expr {$i + 1}]] : [list $i]}] {
        set info [lindex $rows_info $member]
        dict set info placements [lrange $positions 0 [expr {[llength [dict get $info entries]] - 1}]]
        dict set info row_right $row_right
        lset rows_info $member $info
    }
    if {$paired} {incr i}
}

# row heights and the stubs of each channel
for {set i 0} {$i < $count} {incr i} {
    set info [lindex $rows_info $i]
    dict with info {}
    set low 0
    set high 0
    set below {}
    set above {}
    set extents {}
    foreach entry $entries {
        lassign $entry name model bbox pins
        lassign $bbox bx0 by0 bx1 by1
        if {$model eq "cap_cmim"} {
            set by1 [expr {$by1 + 2.5}]
            set by0 [expr {$by0 - 2.0}]
        }
        lappend extents [list $by0 $by1]
        if {$model eq "empty"} continue
        if {$by0 < $low} {set low $by0}
        if {$by1 > $high} {set high $by1}
    }

    # cells line up on the side that faces the gate channel
    set shifts {}
    foreach extent $extents {
        lassign $extent by0 by1
        lappend shifts [expr {$flip ? $low - $by0 : $high - $by1}]
    }

    foreach entry $entries origin_x $placements {
        lassign $entry name model bbox pins
        if {$model eq "empty"} continue
        foreach pin $pins {
            set side [lindex $pin 1]
            if {$side eq "strap"} continue
            set stub [list [lindex $pin 0] [expr {$origin_x + [lindex $pin 2]}]]
            if {$side in {down bottom} || ($side eq "gate" && $flip)} {
                lappend below $stub
            } else {
                lappend above $stub
            }
        }
    }

    # taps under an upright row, over a flipped one
    set tie [expr {$is_pmos ? [well_net $row] : "vss"}]
    if {$is_mos && !$flip} {lappend below [list $tie 0.7]}
    if {$is_mos && $flip} {lappend above [list $tie 0.7]}
    dict set info low $low
    dict set info high $high
    dict set info shifts $shifts
    dict set info below $below
    dict set info above $above
    dict set info tie $tie
    lset rows_info $i $info
}

# channels shared by an upright row and the flipped row above it
set count [llength $rows_info]
set shared_orders {}
for {set i 0} {$i < $count} {incr i} {
    set order ""
    if {$i + 1 < $count} {
        set lower [lindex $rows_info $i]
        set upper [lindex $rows_info [expr {$i + 1}]]
        if {[dict get $lower is_mos] && ![dict get $lower flip] && [dict get $upper flip]} {
            set order [shared_order [dict get $lower above] [dict get $upper below]]
            if {$order eq ""} {puts "  rows [dict get $lower row] and [dict get $upper row] keep their own channels"}
        }
    }
    lappend shared_orders $order
}

# stubs: net -> list of {x y track_y row}
set channel_pins [dict create]
set keep_out {}
set y_cursor 0
set shared_tracks ""
for {set row_index 0} {$row_index < $count} {incr row_index} {
    set info [lindex $rows_info $row_index]
    dict with info {}
    set share_above [expr {[lindex $shared_orders $row_index] ne ""}]
    set share_below [expr {$row_index > 0 && [lindex $shared_orders [expr {$row_index - 1}]] ne ""}]

    # stack: channel, taps (under an upright row), devices, taps (over a
    # flipped row), channel
    if {$share_below} {
        set tracks_below $shared_tracks
        set device_bottom $y_cursor
    } else {
        lassign [place_tracks [channel_order $below below] $y_cursor] tracks_below height_below
        set device_bottom [expr {$y_cursor + $height_below}]
    }
    if {$is_mos && !$flip} {
        set tap_y0 [expr {$device_bottom + 0.3}]
        set tap_y1 [expr {$tap_y0 + $tap_height}]
        set device_bottom [expr {$tap_y1 + $tap_gap}]
    }
    set row_y [snap [expr {$device_bottom - $low}]]
    set device_top [expr {$row_y + $high}]
    if {$is_mos && $flip} {
        set tap_y0 [expr {$device_top + $tap_gap}]
        set tap_y1 [expr {$tap_y0 + $tap_height}]
        set device_top [expr {$tap_y1 + 0.3}]
    }
    if {$share_above} {
        lassign [place_tracks [lindex $shared_orders $row_index] [expr {$device_top + 0.3}]] tracks_above height_above
        set shared_tracks $tracks_above
        set next_y [expr {$device_top + 0.3 + $height_above + 0.3}]
    } else {
        lassign [place_tracks [channel_order $above above] [expr {$device_top + 0.3}]] tracks_above height_above
        set next_y [expr {$device_top + 0.3 + $height_above + $row_gap}]
    }

    # well and taps
    if {$is_mos} {
        set tap_x0 0.3
        set tap_x1 [expr {$row_right - 0.3}]
        if {$is_pmos} {
            set well_y0 [expr {$flip ? $row_y + $low : $tap_y0 - 0.35}]
            set well_y1 [expr {$flip ? $tap_y1 + 0.35 : $row_y + $high}]
            rect nwell [expr {$tap_x0 - 0.3}] $well_y0 [expr {$tap_x1 + 0.3}] $well_y1
            rect nsd $tap_x0 $tap_y0 $tap_x1 $tap_y1
            rect nsc [expr {$tap_x0 + 0.1}] [expr {$tap_y0 + 0.17}] [expr {$tap_x1 - 0.1}] [expr {$tap_y1 - 0.17}]
        } else {
            rect psd $tap_x0 $tap_y0 $tap_x1 $tap_y1
            rect psc [expr {$tap_x0 + 0.1}] [expr {$tap_y0 + 0.17}] [expr {$tap_x1 - 0.1}] [expr {$tap_y1 - 0.17}]
        }
        rect m1 [expr {$tap_x0 + 0.05}] [expr {$tap_y0 + 0.12}] [expr {$tap_x1 - 0.05}] [expr {$tap_y1 - 0.12}]
        set tap_pin_y [expr {($tap_y0 + $tap_y1) / 2.0}]
        via 1 0.7 $tap_pin_y
        set tracks [expr {$flip ? $tracks_above : $tracks_below}]
        dict lappend channel_pins $tie [list 0.7 $tap_pin_y [dict get $tracks $tie] $row_index]
    }

    # devices and their stubs
    foreach entry $entries origin_x $placements shift $shifts {
        lassign $entry name model bbox pins
        if {$model eq "empty"} continue
        set cell_y [expr {$row_y + $shift}]
        box values $origin_x $cell_y $origin_x $cell_y
        if {$flip} {
            getcell $name v child 0 0
        } else {
            getcell $name child 0 0
        }
        foreach pin $pins {
            set net [lindex $pin 0]
            set side [lindex $pin 1]
            set px [expr {$origin_x + [lindex $pin 2]}]
            set py [expr {$cell_y + [lindex $pin 3]}]
            switch -- $side {
                strap {
                    lassign $pin net side x0 y0 x1 y1
                    rect m1 [expr {$origin_x + $x0}] [expr {$cell_y + $y0}] [expr {$origin_x + $x1}] [expr {$cell_y + $y1}]
                }
                up {
                    via 1 $px $py 0 $stub_width $column_pad
                    dict lappend channel_pins $net [list $px $py [dict get $tracks_above $net] $row_index]
                }
                down {
                    via 1 $px $py 0 $stub_width $column_pad
                    dict lappend channel_pins $net [list $px $py [dict get $tracks_below $net] $row_index]
                }
                gate {
                    # bridge along the contact bar, then a pad beyond it
                    lassign $pin net side gx bar_y0 bar_x0 bar_x1 bar_y1 turned
                    set bx0 [expr {$origin_x + $bar_x0}]
                    set bx1 [expr {$origin_x + $bar_x1}]
                    set by0 [expr {$cell_y + $bar_y0}]
                    set by1 [expr {$cell_y + $bar_y1}]
                    rect m1 [expr {min($bx0, $px - 0.15)}] $by0 [expr {max($bx1, $px + 0.15)}] $by1
                    if {$turned eq "flipped"} {
                        set vy [expr {$by1 - 0.15}]
                        dict lappend channel_pins $net [list $px $vy [dict get $tracks_below $net] $row_index]
                    } else {
                        set vy [expr {$by0 + 0.15}]
                        dict lappend channel_pins $net [list $px $vy [dict get $tracks_above $net] $row_index]
                    }
                    via 1 $px $vy
                }
                top {
                    # top plate: TopMetal1 tab to a via stack above the capacitor
                    set vy [expr {$py + 1.6}]
                    rect m6 [expr {$px - 1.0}] [expr {$py - 4.0}] [expr {$px + 1.0}] [expr {$vy + 1.0}]
                    rect via5 [expr {$px - 0.31}] [expr {$vy - 0.31}] [expr {$px + 0.31}] [expr {$vy + 0.31}]
                    foreach level {4 3 2 1} {via $level $px $vy 0 0.44}
                    lappend keep_out [list $px $vy]
                    dict lappend channel_pins $net [list $px $vy [dict get $tracks_above $net] $row_index]
                }
                bottom {
                    # bottom plate: Metal5 tab to a via stack below the capacitor
                    set vy [expr {$py - 1.0}]
                    rect m5 [expr {$px - 0.5}] [expr {$vy - 0.3}] [expr {$px + 0.5}] [expr {$py + 0.5}]
                    foreach level {4 3 2 1} {via $level $px $vy 0 0.44}
                    lappend keep_out [list $px $vy]
                    dict lappend channel_pins $net [list $px $vy [dict get $tracks_below $net] $row_index]
                }
            }
        }
    }
    puts "  row $row: [llength $entries] cells, y [format %.2f $y_cursor] to [format %.2f $next_y]"
    set y_cursor $next_y
}

# trunks: one Metal4 column a net, between its lowest and highest channel,
# placed as near the middle of its stubs as the trunks already placed allow
puts "routing [dict size $channel_pins] nets"
set order {}
foreach net {vss vdd} {if {[dict exists $channel_pins $net]} {lappend order $net}}
foreach net [lsort [dict keys $channel_pins]] {if {[lsearch $order $net] < 0} {lappend order $net}}

# keep-out boxes: the capacitor's via stacks
set taken {}
foreach stack $keep_out {
    lassign $stack sx sy
    lappend taken [list [expr {$sx - 0.4}] [expr {$sy - 0.4}] [expr {$sx + 0.4}] [expr {$sy + 0.4}] $trunk_space]
}

proc trunk_free {x half y0 y1 space} {
    global taken
    foreach box $taken {
        lassign $box bx0 by0 bx1 by1 other
        if {$y1 + 0.3 < $by0 || $y0 - 0.3 > $by1} continue
        set gap [expr {max($space, $other)}]
        if {$x + $half + $gap <= $bx0 || $x - $half - $gap >= $bx1} continue
        return 0
    }
    return 1
}

set trunks [dict create]
foreach net $order {
    set half [expr {[net_width $net] / 2.0}]
    set space [expr {max($trunk_space, [net_space $net])}]
    set xs {}
    set ys {}
    foreach stub [dict get $channel_pins $net] {
        lappend xs [lindex $stub 0]
        lappend ys [lindex $stub 2]
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $half - 0.1}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $half + 0.1}]
    set want [snap [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    set x ""
    for {set step 0} {$step < 4000} {incr step} {
        foreach candidate [list [expr {$want + $step * $grid * 10}] [expr {$want - $step * $grid * 10}]] {
            if {$candidate - $half < $trunk_start} continue
            if {[trunk_free $candidate $half $y0 $y1 $space]} {set x [snap $candidate]; break}
        }
        if {$x ne ""} break
    }
    if {$x eq ""} {error "no room for the trunk of $net"}
    lappend taken [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1 $space]
    dict set trunks $net $x
}

foreach net $order {
    set width [net_width $net]
    set x_trunk [dict get $trunks $net]
    # tracks: one per channel that the net uses
    set channels [dict create]
    foreach stub [dict get $channel_pins $net] {
        lassign $stub px py ty row
        rect m2 [expr {$px - $stub_width / 2.0}] [expr {min($py, $ty) - 0.15}] [expr {$px + $stub_width / 2.0}] [expr {max($py, $ty) + 0.15}]
        via 2 $px $ty
        dict lappend channels $ty $px
    }
    set trunk_low ""
    set trunk_high ""
    dict for {ty xs} $channels {
        set x0 [expr {min([tcl::mathfunc::min {*}$xs] - 0.3, $x_trunk - $width / 2.0)}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $x_trunk + $width / 2.0)}]
        rect m3 $x0 [expr {$ty - $width / 2.0}] $x1 [expr {$ty + $width / 2.0}]
        via 3 $x_trunk $ty [expr {$width - 0.1}]
        if {$trunk_low eq "" || $ty < $trunk_low} {set trunk_low $ty}
        if {$trunk_high eq "" || $ty > $trunk_high} {set trunk_high $ty}
    }
    rect m4 [expr {$x_trunk - $width / 2.0}] [expr {$trunk_low - $width / 2.0 - 0.1}] [expr {$x_trunk + $width / 2.0}] [expr {$trunk_high + $width / 2.0 + 0.1}]
    dict set trunks $net [list $x_trunk $trunk_low $trunk_high]
}

# port labels on the trunks, in the subcircuit's order
set index 0
foreach port $top_ports {
    incr index
    if {![dict exists $trunks $port]} {error "port $port has no wire"}
    lassign [dict get $trunks $port] x low high
    set half [expr {[net_width $port] / 2.0}]
    box values [snap [expr {$x - $half}]] [snap [expr {$high - 0.1}]] [snap [expr {$x + $half}]] [snap [expr {$high + 0.1}]]
    label $port c m4
    select area label
    port make $index
    select clear
}
# inner net probed by the benches
if {[dict exists $trunks ccol]} {
    lassign [dict get $trunks ccol] x low high
    box values [snap [expr {$x - 0.1}]] [snap $low] [snap [expr {$x + 0.1}]] [snap [expr {$low + 0.2}]]
    label ccol c m4
}

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core: %.1f x %.1f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]

# write
save $top_cell
gds write [file join $out_dir $top_cell.gds]
puts "wrote [file join $out_dir $top_cell.gds]"

} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
