# Timing of the routed yamber_phase_ctrl at one Liberty corner
#
# Reads the flow's final database and extracted parasitics with one corner's Liberty,
# the constraints with the clock tree built (propagated clocks, 5% derate), and writes
# YP_REPORT with lines "name = value" for run.sh's callers, then the reports behind them.
# One corner a session, so a divided clock's latency is that corner's alone.

foreach name {YP_CORNER YP_LIB YP_ODB YP_SPEF YP_SDC YP_REPORT} {
  if {![info exists ::env($name)]} {
    error "report.tcl: missing environment variable $name"
  }
}
foreach name {YP_LIB YP_ODB YP_SPEF YP_SDC} {
  if {![file exists $::env($name)]} {
    error "report.tcl: missing file $::env($name)"
  }
}
set corner $::env(YP_CORNER)

read_db $::env(YP_ODB)
read_liberty $::env(YP_LIB)
set ::clock_tree_built 1
source $::env(YP_SDC)
read_spef $::env(YP_SPEF)

set out [open $::env(YP_REPORT) w]
proc emit {name value} {
  puts $::out "$name = $value"
  puts "$name = $value"
}

# nothing left unconstrained or unclocked
sta::redirect_string_begin
check_setup -verbose
set setup_problems [string trim [sta::redirect_string_end]]
emit check_setup_lines [llength [split $setup_problems "\n"]]
if {$setup_problems ne ""} {
  puts $setup_problems
  emit check_setup_clean 0
} else {
  emit check_setup_clean 1
}

# worst slack over every check (setup, recovery, gating and the bounded crossings; hold, removal)
# (these commands give seconds)
emit setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]
emit hold_slack_ns  [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]
emit setup_tns_ns   [format %.4f [expr {[sta::total_negative_slack_cmd max] * 1e9}]]
emit hold_tns_ns    [format %.4f [expr {[sta::total_negative_slack_cmd min] * 1e9}]]
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# arrival of a port's worst path of one edge, late (max) or early (min)
proc port_arrival {port edge delay} {
  set ends [find_timing_paths -path_delay $delay -${edge}_to [get_ports $port]]
  if {[llength $ends] != 1} {
    error "report.tcl: no $delay $edge path to $port"
  }
  set last [lindex [get_property [lindex $ends 0] points] end]
  return [get_property $last arrival]
}

# cal_p rises on the clock edge where cal_n falls, and falls where cal_n rises;
# the skew is the larger difference of those arrivals at the two ports, late
# against late and early against early (the two flops share the clk tree)
set skew 0.0
foreach {p_edge n_edge} {rise fall fall rise} {
  foreach delay {max min} {
    set a_p [port_arrival cal_p $p_edge $delay]
    set a_n [port_arrival cal_n $n_edge $delay]
    set d [expr {abs($a_p - $a_n)}]
    puts [format "cal_p %s %.4f, cal_n %s %.4f, %s arrivals: %.1f ps apart" \
            $p_edge $a_p $n_edge $a_n $delay [expr {$d * 1000.0}]]
    if {$d > $skew} {
      set skew $d
    }
  }
}
emit cal_switch_skew_ps [format %.1f [expr {$skew * 1000.0}]]

# pulse width and period checks of the TRIM divider at given ring frequencies:
# clk_cco and the TRIM clock at that period with a high time of duty x period, the
# divider's clocks after them; only the pins of the TRIM clock gate, the two toggle
# flops and the TRIM reset synchronizer are read
set half_cell    [get_cells -of_objects [yp_driver_pin trim_counter.half]]
set quarter_cell [get_cells -of_objects [yp_driver_pin trim_counter.quarter]]
set trim_pins [concat \
  [get_pins trim_clock_gate/CLK] \
  [get_pins -of_objects $half_cell -filter "name == CLK"] \
  [get_pins -of_objects $quarter_cell -filter "name == CLK"] \
  [get_pins -of_objects [get_cells -of_objects [yp_driver_pin trim_counter.reset_sync.meta]] -filter "name == CLK"] \
  [get_pins -of_objects [get_cells -of_objects [yp_driver_pin trim_counter.local_reset_n]] -filter "name == CLK"]]
set trim_pin_names {}
foreach pin $trim_pins {
  lappend trim_pin_names [get_full_name $pin]
}

proc trim_checks {label period duty} {
  set high [expr {$period * $duty}]
  create_clock -name clk_cco -period $period -waveform [list 0 $high] [get_ports clk_cco]
  create_clock -name clk_trim -period $period -waveform [list 0 $high] [get_pins trim_clock_gate/GCLK]
  create_generated_clock -name clk_trim_half -source [get_pins trim_clock_gate/GCLK] \
    -divide_by 2 [yp_driver_pin trim_counter.half]
  create_generated_clock -name clk_trim_quarter -source [yp_driver_pin trim_counter.half] \
    -divide_by 2 [yp_driver_pin trim_counter.quarter]
  set_propagated_clock [all_clocks]
  sta::redirect_string_begin
  report_check_types -min_pulse_width -min_period -verbose -max_count 100000 -digits 4
  set text [sta::redirect_string_end]
  set worst ""
  set checked 0
  set pin ""
  foreach line [split $text "\n"] {
    if {[regexp {^Pin: (\S+)} $line -> pin]} {
      continue
    }
    if {[regexp {^\s*(-?[0-9.]+)\s+slack} $line -> slack] && $pin in $::trim_pin_names} {
      incr checked
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
        set worst_pin $pin
      }
      set pin ""
    }
  }
  if {$checked == 0} {
    error "report.tcl: no pulse width or period check read for the TRIM divider at $label"
  }
  puts $text
  puts "TRIM divider at $label: $checked checks read, worst $worst ns at $worst_pin"
  return $worst
}

# 1.2 GHz, where freq_count saturates, and 1.34 GHz, code 63 at fast_hot. The ring's
# duty cycle reads 0.38 to 0.64 on the extracted core, so its shorter half can be 0.36
# of the period, high or low: both are checked.
foreach {label mhz} {1200mhz 1200.0 1340mhz 1340.0} {
  set worst ""
  foreach duty {0.36 0.64} {
    set slack [trim_checks ${label}_duty[expr {round($duty * 100)}] [expr {1000.0 / $mhz}] $duty]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  emit trim_pulse_slack_${label}_ns [format %.4f $worst]
}

# the counter domain at 1.8 ns with the ring's duty cycle at 0.36 and 0.64: the one
# path from a falling-edge flop (the window's falling-edge synchronizer) to a
# rising-edge flop gets the ring's shorter half; the constraints are read again with
# that waveform, so every exception holds on the new clock
set worst ""
foreach duty {0.36 0.64} {
  set ::yp_cco_duty $duty
  source $::env(YP_SDC)
  set slack [expr {[sta::worst_slack_cmd max] * 1e9}]
  puts [format "clk_cco at duty %.2f: worst setup slack %.4f ns" $duty $slack]
  report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
  if {$worst eq "" || $slack < $worst} {
    set worst $slack
  }
}
unset ::yp_cco_duty
emit counter_duty_setup_slack_ns [format %.4f $worst]

close $out
