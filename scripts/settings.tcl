set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib bench.tcl]
source [file join $root scripts lib macro.tcl]

# The whole macro over 64 converting cycles, once with the chosen settings and once with the tight
# ones, in D310 (logic N = 512) and in D13 (logic N = 64, entered after a 32-cycle D310 half).
# The integrator state is read 20 ns before the last strobe, at the end of phi2.
set cycles 64
set vref   1.2
set ci_over_cr 4.0
set state_limit_pct 0.25

set run_dir   [bench::env SIGNOFF_DIR]
set header    [bench::env SIGNOFF_HEADER]
set netlist   [bench::env SIGNOFF_NETLIST]
set vdd       [bench::env SIGNOFF_VDD]
set vdd_logic [bench::env SIGNOFF_VDD_LOGIC]
set t_run 34.5e-6

# DC DELTA-VBE
# The benches' DC decks never take the transient settings, so their dV and ideal counts are the
# same under either. The shift the chosen settings would cause there is printed for the record.
set dc {}
foreach {name options} [list tight {} chosen [macro::settings]] {
    set deck [macro::dc_deck $header $netlist $vdd]
    if {$options ne ""} {
        set deck [string map [list "\n.control" "\n.options $options\n.control"] $deck]
    }
    bench::write [file join $run_dir dc_$name.sp] $deck
    set figures [measure::read_figures [bench::ngspice [file join $run_dir dc_$name.sp] [file join $run_dir dc_$name.log]]]
    dict set dc $name [list [measure::figure $figures dv13] [measure::figure $figures dv310]]
}
lassign [dict get $dc tight] dv13 dv310
lassign [dict get $dc chosen] dv13_chosen dv310_chosen
set dv_difference [expr {max(abs($dv13_chosen - $dv13), abs($dv310_chosen - $dv310))}]
set ideal_difference [expr {max(abs([measure::ideal_count $cycles $dv13_chosen $vref] - [measure::ideal_count $cycles $dv13 $vref]), \
    abs([measure::ideal_count $cycles $dv310_chosen $vref] - [measure::ideal_count $cycles $dv310 $vref]))}]
puts "dv13_mv = [format %.5f [expr {$dv13 * 1e3}]]"
puts "dv310_mv = [format %.5f [expr {$dv310 * 1e3}]]"
puts "dc_dv_shift_if_relaxed_uv = [format %.3f [expr {$dv_difference * 1e6}]]"
puts "ideal_shift_if_relaxed = [format %.5f $ideal_difference]"

# WHOLE MACRO
# When the chosen settings are the tight ones, each transient is run once and both sides of the
# comparison are that run.
set identical [expr {[macro::settings] eq [macro::tight_settings]}]
puts "settings_identical = $identical"
set state_limit [expr {$state_limit_pct / 100.0 * $vref / $ci_over_cr}]
set passed 1
foreach {mode logic lead} {d310 512 0 d13 64 32} {
    set t_stop [expr {$t_run + ($lead + $cycles + 1) * 1e-6}]
    set t_state [expr {floor($t_stop / 1e-6 - 0.25) * 1e-6 + 0.23e-6}]
    set runs {}
    set compared [list tight [macro::tight_settings]]
    if {!$identical} {
        lappend compared chosen [macro::settings]
    }
    foreach {name options} $compared {
        set measures "let vod = v(xmacro.op) - v(xmacro.on)\nmeas tran state find vod at=$t_state"
        set deck [file join $run_dir ${mode}_$name.sp]
        bench::write $deck [macro::tran_deck -title "settings: $mode, $name" \
            -header $header -netlist $netlist -root $root -vdd $vdd -vdd_logic $vdd_logic \
            -cosim [macro::cosim $root $logic $run_dir] -stop $t_stop -options $options \
            -save "v(xmacro.op) v(xmacro.on)" -measures $measures]
        set log [bench::ngspice $deck [file join $run_dir ${mode}_$name.log]]
        dict set runs $name [list [measure::decisions $log] [measure::figure [measure::read_figures $log] state] \
            [dict get [measure::rusage $log] iterations]]
    }
    if {$identical} {
        dict set runs chosen [dict get $runs tight]
    }
    lassign [dict get $runs tight] bits_tight state_tight iterations_tight
    lassign [dict get $runs chosen] bits_chosen state_chosen iterations_chosen
    set mismatches [measure::bit_mismatches $bits_tight $bits_chosen]
    set state_difference [expr {abs($state_chosen - $state_tight)}]
    puts "${mode}_decisions = [llength $bits_tight]"
    puts "${mode}_state_mv = [format %.3f [expr {$state_tight * 1e3}]]"
    puts "${mode}_bit_mismatches = $mismatches"
    puts "${mode}_state_difference_pct = [format %.4f [expr {100.0 * $state_difference / ($vref / $ci_over_cr)}]]"
    puts "${mode}_iterations_ratio = [format %.3f [expr {$iterations_tight / double($iterations_chosen)}]]"
    if {$mismatches > 0 || $state_difference >= $state_limit} {
        set passed 0
    }
}
puts "settings_pass = $passed"
