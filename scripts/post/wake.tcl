set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts lib measure.tcl]

set run_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set temp_c  $::env(SIGNOFF_TEMP)
set t_enable 5e-6

lassign [measure::read_wrdata [file join $run_dir wake.dat] 2] times supply sensor

# The supply current of the idle macro is its bias currents. The sensor current is within 1% once
# its VBE is within kT/q ln(1.01) of final.
set supply_us [expr {1e6 * [measure::settle_time $times $supply $t_enable 0.01]}]
set thermal   [expr {1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19}]
set band      [expr {$thermal * log(1.01) / abs([lindex $sensor end])}]
set sensor_us [expr {1e6 * [measure::settle_time $times $sensor $t_enable $band]}]

puts "bias_settle_us = [format %.3f $supply_us]"
puts "sensor_settle_us = [format %.3f $sensor_us]"
puts "settle_us = [format %.3f [expr {max($supply_us, $sensor_us)}]]"

# A bias that never starts settles too, onto leakage, so the awake supply current is a figure of
# its own.
puts "awake_current_ua = [format %.3f [expr {-1e6 * [lindex $supply end]}]]"
