set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib bench.tcl]
source [file join $root scripts lib macro.tcl]
source [file join $root scripts lib model_run.tcl]

# With N = 128 the logic runs a 64-cycle D310 lead-in and then D13 over 128 cycles, and the
# count is read from the logic's counter when D13 ends.
set cycles 128
set vref   1.2

# MODEL
# The same D13 window on the model fitted at this corner; its agreement is printed, not gated.
set run_dir [bench::env SIGNOFF_DIR]
lassign [model_run::fit $root $run_dir "scripts/convert_d13.tcl"] parameters wake_us residual
set model_count [model_run::count $root $run_dir 128 [bench::env SIGNOFF_TEMP] 1]

# TRANSISTORS
set run [macro::convert -root $root -title "convert_d13: whole macro, D310 lead-in then D13" \
    -logic_cycles 128 -cycles [expr {$cycles / 2 + $cycles}] -window 1 -options [macro::settings]]

set ideal [measure::ideal_count $cycles [dict get $run dv13] $vref]
set ideal_310 [measure::ideal_count $cycles [dict get $run dv310] $vref]
set usage [dict get $run rusage]
set clocked_cycles [dict get $run clocked_cycles]

puts "dv13_mv = [format %.4f [expr {[dict get $run dv13] * 1e3}]]"
puts "ideal = [format %.3f $ideal]"
puts "count = [dict get $run count]"
puts "count_error = [format %.3f [measure::count_error [dict get $run count] $ideal]]"
puts "model_count = $model_count"
puts "model_error = [expr {abs($model_count - [dict get $run count])}]"
puts "stuck_margin = [format %.3f [expr {$ideal_310 - $ideal}]]"
puts "iterations_per_cycle = [format %.1f [measure::per_cycle [dict get $usage iterations] $clocked_cycles]]"
puts "rejected_points = [format %.0f [dict get $usage rejected]]"
puts "cpu_minutes = [format %.2f [expr {[dict get $usage seconds] / 60.0}]]"
