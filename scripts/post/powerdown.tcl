set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts lib measure.tcl]

set run_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]

# EN falls at 50.2 us; the supply current is averaged from 20 us later to the end of the run.
set t_off 50.2e-6
lassign [measure::read_wrdata [file join $run_dir powerdown.dat] 1] times supply
set average [measure::average $times $supply [expr {$t_off + 20e-6}] [lindex $times end]]
set active  [measure::average $times $supply 40e-6 50e-6]

puts "ivdda_active_ua = [format %.3f [expr {-$active * 1e6}]]"
puts "ivdda_na = [format %.4f [expr {-$average * 1e9}]]"
