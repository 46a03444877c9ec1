# Timing constraints of yamber_phase_ctrl
#
# Read by the stock flow at each step. Before the clock tree exists the clocks are
# ideal; the flow sets ::clock_tree_built to 1 after clock tree synthesis and reads
# this file again, and from then on the clocks are propagated.
#
# Registers lose their names in synthesis, so they are found by the named net that
# their output drives. A name that matches nothing stops the flow.

proc yp_need {what objects} {
  if {[llength $objects] == 0} {
    error "constraint.sdc: nothing matches $what"
  }
  return $objects
}

# output pin of the register or gate that drives a named net
proc yp_driver_pin {net_pattern} {
  return [yp_need "the driver of $net_pattern" \
            [get_pins -of_objects [yp_need "net $net_pattern" [get_nets $net_pattern]] \
               -filter "direction == output"]]
}

proc yp_driver_cells {net_pattern} {
  return [get_cells -of_objects [yp_driver_pin $net_pattern]]
}

# data pin of each synchronizer's first stage, found by the net its output drives
proc yp_sync_d {meta_net} {
  return [yp_need "the D pin of the stage driving $meta_net" \
            [get_pins -of_objects [yp_driver_cells $meta_net] -filter "direction == input && name == D"]]
}

# ---------------------------------------------------------------- clocks
# 75 MHz control clock
set clk_period  13.333
# counter domain: clk_cco up to 555 MHz through the filter's signal, timed at 1.8 ns
set cco_period  1.8
# TRIM: the divide-by-4's first flop sees the ring at up to 1.25 GHz (1.2 GHz is the
# saturating count, 1.34 GHz code 63 at fast_hot, the latter checked on its own)
set trim_period 0.8

# clk_cco's high time: half the period, unless report.tcl sets yp_cco_duty to time the
# counter domain at the ring's duty-cycle extremes
if {[info exists ::yp_cco_duty]} {
  set cco_high [expr {$cco_period * $::yp_cco_duty}]
} else {
  set cco_high [expr {$cco_period / 2.0}]
}
create_clock -name clk     -period $clk_period [get_ports clk]
create_clock -name clk_cco -period $cco_period -waveform [list 0 $cco_high] [get_ports clk_cco]

# The TRIM clock gate's output, a clock of its own at TRIM's highest frequency; defined
# on the gate, it stops clk_cco there, so the TRIM flops are timed at 0.8 ns only.
create_clock -name clk_trim -period $trim_period [get_pins trim_clock_gate/GCLK]

# The two toggle flops of the divide-by-4; the window counter, its synchronizer and the
# result run on the quarter-rate clock. Once the tree is built each divided clock is
# defined on the root buffer that the flow puts after its flop (flow/post_cts.tcl),
# so the flop's own toggle path is data of the clock before it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set half_q    [yp_need "the half-rate root buffer" [get_pins yp_trim_half_root/X]]
  set quarter_q [yp_need "the quarter-rate root buffer" [get_pins yp_trim_quarter_root/X]]
} else {
  set half_q    [yp_driver_pin trim_counter.half]
  set quarter_q [yp_driver_pin trim_counter.quarter]
}
# OpenROAD's timing repair stops on these divided clocks (flow/post_cts.tcl), so the
# flow can read this file without them for its repair alone
set yp_divided_clocks [expr {![info exists ::yp_without_divided_clocks] || !$::yp_without_divided_clocks}]
if {$yp_divided_clocks} {
# divide-by-2 of the TRIM clock at the first toggle flop
create_generated_clock -name clk_trim_half -source [get_pins trim_clock_gate/GCLK] \
  -divide_by 2 $half_q
# divide-by-2 of that at the second: the divided TRIM domain
create_generated_clock -name clk_trim_quarter -source $half_q -divide_by 2 $quarter_q
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# margin for jitter and the tree's own variation
set_clock_uncertainty -setup 0.10 [get_clocks {clk clk_cco}]
set_clock_uncertainty -setup 0.05 [get_clocks clk_trim*]
set_clock_uncertainty -hold  0.05 [all_clocks]

# on-chip variation: 5% on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
# The inputs come from registers of the microcontroller on the same 75 MHz clock,
# the outputs go to its registers, to the trim DAC's switch gates and to the
# calibration source's switches: 30% of the period on each side.
set io_delay [expr {0.3 * $clk_period}]
set data_inputs [yp_need "data inputs" [get_ports {start cal_mode trim_mode log2_periods[*] trim[*] rst_n}]]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk clk_cco}]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Once the tree is built the port delays count from the clock's arrival at a leaf of
# the clk tree, the clock pin of the register behind cal_p, as the microcontroller's
# registers are clocked by the same tree: the budgets follow the tree at each corner.
set io_reference {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set cal_p_register [get_fanin -to [get_ports cal_p] -startpoints_only -only_cells -flat]
  set io_reference [list -reference_pin [yp_need "the clock pin of the cal_p register" \
    [get_pins -of_objects $cal_p_register -filter "name == CLK"]]]
}
set_input_delay  -clock clk {*}$io_reference -max $io_delay $data_inputs
set_input_delay  -clock clk {*}$io_reference -min 0.0       $data_inputs
set_output_delay -clock clk {*}$io_reference -max $io_delay [all_outputs]
set_output_delay -clock clk {*}$io_reference -min 0.0       [all_outputs]

# rst_n asserts asynchronously and is released through the two-flop reset
# synchronizer, so its removal check at that synchronizer is no requirement;
# its release (recovery) stays timed against clk
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- crossings
# Every crossing between clk and the ring's domains is listed here; a path between
# them that is not listed is timed as if the clocks were related, and fails.

# 1. Single-bit two-flop synchronizers. The count window (on both ring edges) and the
#    direction go into the counter domain, the reference into the TRIM domain, and
#    the two toggles back into clk. Each is bounded to one counter period, data path
#    only, so the window's and the direction's synchronizers see their edges within
#    one count of each other; their hold check has no meaning between unrelated clocks.
set sync_first_d [concat \
  [yp_sync_d counter.enable_sync_stage.meta] \
  [yp_sync_d counter.up_sync_stage.meta] \
  [yp_sync_d counter.enable_fall_stage.meta] \
  [yp_sync_d trim_counter.reference_sync_stage.meta] \
  [yp_sync_d sample_toggle_stage.meta] \
  [yp_sync_d trim_toggle_stage.meta]]
set_max_delay $cco_period -ignore_clock_latency -to $sync_first_d
set_false_path -hold -to $sync_first_d

# 2. Sample and TRIM-result buses, read in clk only after their toggle has passed
#    its synchronizer. The clk register that reads a bus captures it at least two
#    clk periods after the toggle left its flop, and the bus was launched on the
#    same edge as the toggle, so a bound of one clk period, data path only, keeps a
#    whole period of margin. Here the bound, not a false path, makes it safe.
set handover_regs [concat [yp_driver_cells {counter.sample[*]}] [yp_driver_cells {trim_counter.result[*]}]]
set_max_delay $clk_period -ignore_clock_latency -from $handover_regs -to [get_clocks clk]
set_false_path -hold -from $handover_regs -to [get_clocks clk]

# 3. Enables and resets of the gated ring domains. cco_run and trim_run switch the
#    clock gates and, through the domain's reset, hold the domain in reset whenever
#    they change; reset_n asserts the domains' resets asynchronously. Each domain
#    releases its reset through its own two-flop reset synchronizer. sync_window
#    opens the counter domain's synchronizer clock one clk period ahead of each change
#    of its lines and closes it three after, while every flop behind that gate holds
#    its input. Bounded to one clk period, data path only; no hold check.
set domain_controls [concat [yp_driver_cells cco_run] [yp_driver_cells trim_run] \
                            [yp_driver_cells clk_reset_sync.sync_reset_n] \
                            [yp_driver_cells counter.sync_window]]
set_max_delay $clk_period -ignore_clock_latency -from $domain_controls -to [get_clocks {clk_cco clk_trim}]
set_false_path -hold -from $domain_controls -to [get_clocks {clk_cco clk_trim}]

# The counter domain's reset is released on a rising ring edge and reaches the window's
#    falling-edge synchronizer half a ring cycle later, behind the synchronizers' clock
#    gate. Those two flops sample an unsynchronized line in any case, and the domain's
#    first sample follows the release by many ring cycles, so a release that misses a
#    falling edge only delays their first sample by a cycle: no recovery or removal
#    check there.
set counter_release [get_cells -of_objects [yp_need "the counter domain's reset release" \
  [get_pins -of_objects [get_nets counter.reset_sync.meta] -filter "direction == input && name == D"]]]
set falling_stages [concat [yp_driver_cells counter.enable_fall_stage.meta] [yp_driver_cells counter.enable_fall_stage.q]]
set_false_path -from $counter_release -to [get_pins -of_objects $falling_stages -filter "name == RESET_B"]

# 4. The TRIM reset's release into the divided clocks. The divide-by-4's flops are held
#    in the same reset, so the divided clocks stand still until the first TRIM clock
#    edge after the release; their first edge follows it by at least one TRIM period.
#    The removal check against a divided-clock edge on the releasing edge therefore
#    has no meaning; the release (recovery) stays timed to the next divided edge.
if {$yp_divided_clocks} {
  set trim_reset_release [yp_driver_cells trim_counter.local_reset_n]
  set_false_path -hold -from $trim_reset_release -to [get_clocks {clk_trim_half clk_trim_quarter}]
}
