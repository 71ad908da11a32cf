set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib bench.tcl]
source [file join $root scripts lib macro.tcl]
source [file join $root scripts lib model_run.tcl]

# The transient runs the first D310 half of a conversion with N = 512, so 256 cycles.
set cycles 256
set vref   1.2

# MODEL
# Fitted to this corner's DC and wake runs and run first, since it takes a minute and the
# transistors take an hour.
set run_dir [bench::env SIGNOFF_DIR]
lassign [model_run::fit $root $run_dir "scripts/convert.tcl"] parameters wake_us residual
set model_count [model_run::count $root $run_dir 512 [bench::env SIGNOFF_TEMP] 0]

# TRANSISTORS
set run [macro::convert -root $root -title "convert: whole macro, first D310 half" \
    -logic 512 -cycles $cycles -window 0 -options [macro::settings]]

set ideal [measure::ideal_count $cycles [dict get $run dv310] $vref]
set usage [dict get $run rusage]
set clocked_cycles [dict get $run clocked_cycles]

puts "dv310_mv = [format %.4f [expr {[dict get $run dv310] * 1e3}]]"
puts "ideal = [format %.3f $ideal]"
puts "count = [dict get $run count]"
puts "count_error = [format %.3f [measure::count_error [dict get $run count] $ideal]]"
puts "model_count = $model_count"
puts "model_error = [expr {abs($model_count - [dict get $run count])}]"
puts "model_fit_residual_uv = [format %.3f [expr {$residual * 1e6}]]"
puts "model_wake_us = [format %.3f $wake_us]"
puts "swing_mv = [format %.1f [expr {[dict get $run swing] * 1e3}]]"
puts "ivdda_ua = [format %.3f [expr {-[dict get $run ivdda] * 1e6}]]"
puts "iterations_per_cycle = [format %.1f [measure::per_cycle [dict get $usage iterations] $clocked_cycles]]"
puts "points_per_cycle = [format %.1f [measure::per_cycle [dict get $usage accepted] $clocked_cycles]]"
puts "rejected_points = [format %.0f [dict get $usage rejected]]"
puts "cpu_minutes = [format %.2f [expr {[dict get $usage seconds] / 60.0}]]"
