set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib bench.tcl]
source [file join $root scripts lib macro.tcl]
source [file join $root scripts lib model_run.tcl]

# With N = 256 and a 16-cycle first window the logic runs a short D310 lead-in, then D13 in two
# parts of 128 cycles, the first in chop state 0 and the second in state 1. Each part is read from
# the logic's counter when it ends and held to its own ideal.
set cycles 128
set lead 16
set vref 1.2

# MODEL
# The state-0 part on the model fitted at this corner; its agreement is printed, not gated.
set run_dir [bench::env SIGNOFF_DIR]
lassign [model_run::fit $root $run_dir "scripts/convert_d13.tcl"] parameters wake_us residual
set model_count [model_run::count $root $run_dir [expr {2 * $cycles}] [bench::env SIGNOFF_TEMP] 1 0 $lead]

# TRANSISTORS
set run [macro::convert -root $root -title "convert_d13: whole macro, D310 lead-in then both D13 parts" \
    -logic [expr {2 * $cycles}]_$lead -cycles [expr {$lead + 2 * $cycles}] -window 1 -options [macro::settings]]
set count_state1 [measure::window_count [dict get $run log] 2]

set ideal [measure::ideal_count $cycles [dict get $run dv13] $vref]
set ideal_310 [measure::ideal_count $cycles [dict get $run dv310] $vref]
set usage [dict get $run rusage]
set clocked_cycles [dict get $run clocked_cycles]

puts "dv13_mv = [format %.4f [expr {[dict get $run dv13] * 1e3}]]"
puts "ideal = [format %.3f $ideal]"
puts "count = [dict get $run count]"
puts "count_error = [format %.3f [measure::count_error [dict get $run count] $ideal]]"
puts "count_state1 = $count_state1"
puts "count_error_state1 = [format %.3f [measure::count_error $count_state1 $ideal]]"
puts "model_count = $model_count"
puts "model_error = [expr {abs($model_count - [dict get $run count])}]"
puts "stuck_margin = [format %.3f [expr {$ideal_310 - $ideal}]]"
puts "swing_mv = [format %.1f [expr {[dict get $run swing] * 1e3}]]"
puts "iterations_per_cycle = [format %.1f [measure::per_cycle [dict get $usage iterations] $clocked_cycles]]"
puts "rejected_points = [format %.0f [dict get $usage rejected]]"
puts "cpu_minutes = [format %.2f [expr {[dict get $usage seconds] / 60.0}]]"
