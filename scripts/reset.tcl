set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib measure.tcl]

# RESET TEST
# Icarus runs the logic from unknown inputs with EN low, then enabled, and the
# unknown output bits it saw are counted over every sample.
set run_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build reset]}]
file mkdir $run_dir
set vvp [file join $run_dir reset_tb.vvp]
set log [file join $run_dir reset.log]

exec iverilog -g2012 -I [file join $root rtl] -o $vvp \
    [file join $root rtl therm_ctrl.sv] [file join $root tests rtl therm_ctrl_reset_tb.sv]
exec vvp -n $vvp > $log 2>@1

set figures [measure::read_figures $log]
set samples [measure::figure $figures samples]
if {$samples < 1} {
    error "the reset test took no samples"
}
puts "unknown_outputs = [expr {int([measure::figure $figures unknown_outputs])}]"
