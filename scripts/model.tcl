set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib bench.tcl]
source [file join $root scripts lib model_run.tcl]

# The model's parameters at this corner, and the parameter file that the model's instance takes.
# make model-parameters copies the typical corner's file into model/.
set run_dir [bench::env SIGNOFF_DIR]
lassign [model_run::fit $root $run_dir "scripts/model.tcl (make model-parameters)"] parameters wake_us residual

dict with parameters {}
puts "emission = [format %.6f $EMISSION]"
puts "emission_tc1_ppm = [format %.3f [expr {$EMISSION_TC1 * 1e6}]]"
puts "unit_current_ua = [format %.5f [expr {$UNIT_CURRENT * 1e6}]]"
puts "ratio_13 = [format %.6f $RATIO_13]"
puts "ratio_310 = [format %.6f $RATIO_310]"
puts "r_internal_ohm = [format %.3f $R_INTERNAL]"
puts "wake_us = [format %.3f $wake_us]"
puts "fit_residual_uv = [format %.3f [expr {$residual * 1e6}]]"
