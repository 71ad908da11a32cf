package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts lib plot_data.tcl]

set scratch [makeDirectory plot_data_scratch]

# IDEAL SENSOR TABLES
# The supply sweep's delta-VBEs are those of the nominal sweep times gain, so a trimmed reading
# without curvature reads gain times the kelvin temperature. A series resistance in the supply
# sweep adds 2 and 7 uA times its value to dV13 and dV310, which the combination cancels.
proc write_table {path rows} {
    set handle [open $path w]
    puts $handle " temp-sweep        v(sense)"
    foreach {temp value} $rows {
        puts $handle [format "%.10e  %.10e" $temp $value]
    }
    close $handle
}

proc write_run {name gain {temps {}} {resistance 0.0}} {
    if {![llength $temps]} {
        for {set temp -40} {$temp <= 125} {incr temp 5} {
            lappend temps $temp
        }
    }
    set dir [file join $::scratch $name]
    file mkdir $dir
    foreach {table scale drop} [list nominal 1.0 0.0 supply $gain $resistance] {
        set rows {1 {} 3 {} 10 {}}
        foreach temp $temps {
            set thermal [expr {1.018 * 8.617333262e-5 * ($temp + 273.15)}]
            set v1 [expr {0.7 - 2e-3 * ($temp - 25) + 1e-6 * $drop}]
            set v3 [expr {$v1 + $scale * $thermal * log(3.0) + 2e-6 * $drop}]
            set v10 [expr {$v3 + $scale * $thermal * log(10.0 / 3.0) + 7e-6 * $drop}]
            foreach state {1 3 10} value [list $v1 $v3 $v10] {
                dict lappend rows $state $temp $value
            }
        }
        foreach state {1 3 10} {
            write_table [file join $dir ${table}_$state.dat] [dict get $rows $state]
        }
    }
    return $dir
}

proc error_at {errors temp} {
    foreach pair $errors {
        if {[lindex $pair 0] == $temp} {
            return [lindex $pair 1]
        }
    }
    error "no error at $temp"
}

# RUN NAMES
test name_sample {a mismatch run folder is parsed} -body {
    plot_data::run_name ss_cold_vdd_3.63_sample_12
} -result {ss_cold 3.63 12}

test name_nominal {a run without a sample is sample 0} -body {
    plot_data::run_name tt_vdd_2.97
} -result {tt 2.97 0}

test name_garbled {a folder without its supply fails} -body {
    plot_data::run_name tt_sample_3
} -returnCodes error -match glob -result *CORNER_vdd_SUPPLY*

# PER-TEMPERATURE ERRORS
test errors_gain {a 1% gain error at the supply reads 1% of the kelvin temperature high} -body {
    lassign [plot_data::run_errors [write_run gain 1.01] 0.0 298.15625] word errors
    list [llength $errors] \
        [expr {abs([error_at $errors -40] - 2.3315) < 0.02}] \
        [expr {abs([error_at $errors 125] - 3.9815) < 0.02}]
} -result {34 1 1}

test errors_curvature {the curvature term bends an ideal reading down at both ends} -body {
    lassign [plot_data::curvature [makeFile "localparam int CURV_K2    = 10511;\nlocalparam int CURV_SHIFT = 32;\nlocalparam int CURV_T0    = 19082;" curv.svh $scratch]] k t0
    lassign [plot_data::run_errors [write_run curved 1.0] $k $t0] word errors
    list [expr {abs([error_at $errors -40] - 2.374) < 0.02}] \
        [expr {abs([error_at $errors 25]) < 0.01}] \
        [expr {abs([error_at $errors 125] + 6.236) < 0.02}]
} -result {1 1 1}

test errors_series {a series resistance at the supply drops out of the reading} -body {
    lassign [plot_data::run_errors [write_run series 1.0 {} 1000.0] 0.0 298.15625] word errors
    expr {[plot_data::worst_error $errors] < 0.01}
} -result 1

test errors_worst {the worst error is the largest magnitude at any temperature} -body {
    lassign [plot_data::run_errors [write_run worst 0.99] 0.0 298.15625] word errors
    expr {abs([plot_data::worst_error $errors] - 3.9815) < 0.02}
} -result 1

test errors_short_sweep {a supply sweep that stops short of -40 C fails} -body {
    plot_data::run_errors [write_run short 1.0 {25 30 125}] 0.0 298.15625
} -returnCodes error -match glob -result *-40*

test errors_missing_table {a run without its 10 uA supply table fails} -body {
    set dir [write_run missing 1.0]
    file delete [file join $dir supply_10.dat]
    plot_data::run_errors $dir 0.0 298.15625
} -returnCodes error -match glob -result *missing*

test errors_garbled_table {a run with a garbled value fails} -body {
    set dir [write_run garbled 1.0]
    set handle [open [file join $dir supply_3.dat] a]
    puts $handle "1.3000000000e+02  0.7x"
    close $handle
    plot_data::run_errors $dir 0.0 298.15625
} -returnCodes error -match glob -result *garbled*

test errors_missing_run {a missing run folder fails} -body {
    plot_data::run_errors [file join $scratch absent] 0.0 298.15625
} -returnCodes error -match glob -result {no run folder*}

# AGREEMENT WITH THE BENCH
proc write_log {name word worst} {
    set dir [write_run $name 1.01]
    makeFile "trim_word = $word\nerror_c = $worst\nrs_shift_c = 0.00797\n" command.log $dir
    return $dir
}

proc run_of {dir} {
    lassign [plot_data::run_errors $dir 0.0 298.15625] word errors
    return [list $dir $word $errors]
}

test check_agrees {a run that matches its log returns the printed worst} -body {
    set dir [write_run probe 1.01]
    lassign [run_of $dir] dir word errors
    set worst [format %.5f [plot_data::worst_error $errors]]
    set dir [write_log agrees $word $worst]
    expr {[plot_data::check_run {*}[run_of $dir]] eq $worst}
} -result 1

test check_error_differs {a worst error off in the last printed digits fails} -body {
    lassign [run_of [write_run probe 1.01]] dir word errors
    set worst [format %.5f [expr {[plot_data::worst_error $errors] + 2e-5}]]
    plot_data::check_run {*}[run_of [write_log differs $word $worst]]
} -returnCodes error -match glob -result *differs*

test check_word_differs {a trim word other than the bench's fails} -body {
    lassign [run_of [write_run probe 1.01]] dir word errors
    plot_data::check_run {*}[run_of [write_log word [expr {$word + 1}] 3.98]]
} -returnCodes error -match glob -result {*trim word*}

test check_garbled_log {a garbled error_c fails} -body {
    lassign [run_of [write_run probe 1.01]] dir word errors
    plot_data::check_run {*}[run_of [write_log garbled_log $word 3.9x]]
} -returnCodes error -match glob -result {*not a number*}

test check_missing_log {a run without its command log fails} -body {
    plot_data::check_run {*}[run_of [write_run no_log 1.01]]
} -returnCodes error -match glob -result {no log at*}

# WORST OF EACH GROUP
test group_order {the larger magnitude wins in either order} -body {
    list [plot_data::worst_by_group {tt a 0.2 tt b -0.3 ff c 0.1}] \
        [plot_data::worst_by_group {tt b -0.3 tt a 0.2 ff c 0.1}]
} -result {{tt {-0.3 b} ff {0.1 c}} {tt {-0.3 b} ff {0.1 c}}}

test group_garbled {a garbled worst fails} -body {
    plot_data::worst_by_group {tt a 0.2 tt b 0.3x}
} -returnCodes error -match glob -result {*not a number*}

test group_empty {no runs fail} -body {
    plot_data::worst_by_group {}
} -returnCodes error -match glob -result {no runs*}

# WAKE TRACES
set wake [makeFile " 0.0 -1.0e-06 0.0 1.0e-01\n 5.0e-06 -2.0e-06 5.0e-06 2.5e-01\n 1.5e-05 -5.25e-05 1.5e-05 6.9e-01" wake.dat $scratch]

test wake_known {time from EN in us and the supply current in uA, into the macro} -body {
    lmap row [plot_data::wake_traces $wake] {lmap value $row {format %.3f $value}}
} -result {{-5.000 1.000 0.100} {0.000 2.000 0.250} {10.000 52.500 0.690}}

test wake_missing {a missing waveform fails} -body {
    plot_data::wake_traces [file join $scratch absent.dat]
} -returnCodes error -match glob -result {no waveform*}

test wake_garbled {a garbled waveform line fails} -body {
    plot_data::wake_traces [makeFile " 0.0 -1.0e-06 0.0 1.0e-01\n 5.0e-06 -2.0e-0x 5.0e-06 2.5e-01" wake_bad.dat $scratch]
} -returnCodes error -match glob -result {*not numeric*}

# SETTLING MARKER
test settle_known {the printed settling time is the marker} -body {
    plot_data::settle_marker [makeFile "bias_settle_us = 3.400\nsensor_settle_us = 5.430\nsettle_us = 5.430\n" post.log $scratch] [plot_data::wake_traces $wake]
} -result 5.43

test settle_missing {a log without settle_us fails} -body {
    plot_data::settle_marker [makeFile "bias_settle_us = 3.400\n" post_short.log $scratch] [plot_data::wake_traces $wake]
} -returnCodes error -match glob -result {figure settle_us missing}

test settle_garbled {a garbled settle_us fails} -body {
    plot_data::settle_marker [makeFile "settle_us = 5.4.3\n" post_bad.log $scratch] [plot_data::wake_traces $wake]
} -returnCodes error -match glob -result {*not a number*}

test settle_outside {a settling time past the end of the run fails} -body {
    plot_data::settle_marker [makeFile "settle_us = 12.0\n" post_late.log $scratch] [plot_data::wake_traces $wake]
} -returnCodes error -match glob -result {*outside the run*}

removeDirectory plot_data_scratch
cleanupTests
