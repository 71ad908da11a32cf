package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts lib measure.tcl]
source [file join $root scripts lib bench.tcl]
source [file join $root scripts lib model_run.tcl]
file mkdir [file join $root build tests model_fit]
configure -tmpdir [file join $root build tests model_fit]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# A sensor with known parameters: n = 1.02 (1 + 2e-4 dT), I1 = 1 uA (1 + 3e-3 dT), R_int = 30 Ohm.
set known [dict create EMISSION 1.02 EMISSION_TC1 2e-4 EMISSION_TC2 0.0 EMISSION_TC3 0.0 \
    UNIT_CURRENT 1e-6 UNIT_CURRENT_TC1 3e-3 UNIT_CURRENT_TC2 0.0 RATIO_13 3.0 RATIO_310 [expr {10.0 / 3}] \
    R_INTERNAL 30.0 R_INTERNAL_TC1 0.0 R_INTERNAL_TC2 0.0]

proc known_point {parameters celsius} {
    lassign [model_fit::delta_vbe $parameters $celsius 0] dv13 dv310
    lassign [model_fit::delta_vbe $parameters $celsius $model_fit::test_ohm] dv13_r dv310_r
    set offset [expr {$celsius + 273.15 - 298.15}]
    set i1 [expr {[dict get $parameters UNIT_CURRENT] * (1 + [dict get $parameters UNIT_CURRENT_TC1] * $offset)}]
    set i3 [expr {$i1 * [dict get $parameters RATIO_13]}]
    set i10 [expr {$i3 * [dict get $parameters RATIO_310]}]
    return [list $celsius $dv13 $dv310 $i1 $i3 $i10 $dv13_r $dv310_r]
}

# Writes the six tables of a fit run for the known sensor, as ngspice's wrdata would.
proc write_tables {dir parameters} {
    file mkdir $dir
    foreach ohm {0 100.0} {
        foreach state {1 3 10} {
            set rows "temp-sweep v(sense) i(vroute)\n"
            foreach celsius {-40 25 125} {
                set offset [expr {$celsius + 273.15 - 298.15}]
                set kelvin [expr {$celsius + 273.15}]
                set i1 [expr {1e-6 * (1 + 3e-3 * $offset)}]
                set current [dict get [dict create 1 $i1 3 [expr {3 * $i1}] 10 [expr {10 * $i1}]] $state]
                set n [expr {1.02 * (1 + 2e-4 * $offset)}]
                set vbe [expr {$n * [model_fit::thermal_voltage $kelvin] * log($current / 1e-16) + $current * (30.0 + $ohm)}]
                append rows " $celsius $vbe $current\n"
            }
            bench::write [file join $dir fit_${ohm}_$state.dat] $rows
        }
    }
}

# EQUATIONS
test delta-vbe-ptat {without resistance, dV13 is n kT/q ln 3} -body {
    set parameters [dict replace $known R_INTERNAL 0.0]
    lassign [model_fit::delta_vbe $parameters 25 0] dv13 dv310
    list [near $dv13 [expr {1.02 * [model_fit::thermal_voltage 298.15] * log(3)}] 1e-12] \
        [near $dv310 [expr {1.02 * [model_fit::thermal_voltage 298.15] * log(10.0 / 3)}] 1e-12]
} -result {1 1}

test delta-vbe-resistance {100 Ohm adds 2 uA and 7 uA times 100 Ohm} -body {
    lassign [model_fit::delta_vbe $known 25 0] a13 a310
    lassign [model_fit::delta_vbe $known 25 100] b13 b310
    list [format %.3f [expr {($b13 - $a13) * 1e6}]] [format %.3f [expr {($b310 - $a310) * 1e6}]]
} -result {200.000 700.000}

test delta-vbe-combined {7 dV13 - 2 dV310 does not move with resistance} -body {
    lassign [model_fit::delta_vbe $known 80 0] a13 a310
    lassign [model_fit::delta_vbe $known 80 1000] b13 b310
    near [expr {7 * $a13 - 2 * $a310}] [expr {7 * $b13 - 2 * $b310}] 1e-12
} -result 1

# FIT
test solve-point-known {n and R_int come back from one point} -body {
    lassign [model_fit::solve_point [known_point $known 25]] n r
    list [format %.6f $n] [format %.4f $r]
} -result {1.020000 30.0000}

test solve-point-cold {n and R_int at -40 C, where both differ from 25 C} -body {
    lassign [model_fit::solve_point [known_point $known -40]] n r
    list [format %.6f $n] [format %.4f $r]
} -result {1.006740 30.0000}

test solve-point-order {currents out of order fail} -body {
    model_fit::solve_point {25 0.028 0.031 3e-6 1e-6 10e-6 0.028 0.031}
} -returnCodes error -match glob -result {sensor currents out of order*}

test polyfit-exact {a quadratic is recovered exactly} -body {
    set xs {-60 -20 0 30 70 100}
    set ys [lmap x $xs {expr {1.5 - 0.25 * $x + 0.003 * $x * $x}}]
    lmap c [model_fit::polyfit $xs $ys 2] {format %.6f $c}
} -result {1.500000 -0.250000 0.003000}

test polyfit-least-squares {a line through noisy points is the least-squares line} -body {
    lmap c [model_fit::polyfit {0 1 2 3} {1 3 5 8} 1] {format %.4f $c}
} -result {0.8000 2.3000}

test polyfit-short {too few points fail} -body {
    model_fit::polyfit {1 2} {1 2} 2
} -returnCodes error -match glob -result {polynomial fit needs*}

test parameters-round-trip {the fit of the known sensor gives its parameters back} -body {
    set points [lmap celsius {-40 -25 -10 5 20 35 50 65 80 95 110 125} {known_point $known $celsius}]
    set fitted [model_fit::parameters $points]
    list [format %.6f [dict get $fitted EMISSION]] [format %.3e [dict get $fitted EMISSION_TC1]] \
        [format %.4f [dict get $fitted R_INTERNAL]] [format %.6f [dict get $fitted RATIO_310]] \
        [expr {[model_fit::residual $fitted $points] < 1e-9}]
} -result {1.020000 2.000e-04 30.0000 3.333333 1}

test residual-sees-error {a wrong emission shows in the residual} -body {
    set points [lmap celsius {-40 25 125} {known_point $known $celsius}]
    set wrong [dict replace $known EMISSION 1.03]
    format %.1f [expr {[model_fit::residual $wrong $points] * 1e6}]
} -result 421.3

# TABLES
test points-from-tables {the six tables give points with the right differences} -body {
    set dir [file join [temporaryDirectory] fit_known]
    write_tables $dir $known
    set point [lindex [model_fit::points $dir] 1]
    lassign $point celsius dv13 dv310 i1 i3 i10 dv13_r dv310_r
    list $celsius [format %.3f [expr {($dv13_r - $dv13) * 1e6}]] [format %.3f [expr {($dv310_r - $dv310) * 1e6}]] \
        [format %.4f [expr {$i10 / $i3}]]
} -result {25 200.000 700.000 3.3333}

test points-missing-table {a missing table fails} -body {
    set dir [file join [temporaryDirectory] fit_missing]
    write_tables $dir $known
    file delete [file join $dir fit_100.0_10.dat]
    model_fit::points $dir
} -returnCodes error -match glob -result {missing simulation output*}

test points-garbled-table {a NaN in a table fails} -body {
    set dir [file join [temporaryDirectory] fit_garbled]
    write_tables $dir $known
    bench::write [file join $dir fit_0_3.dat] "temp v i\n -40 nan 1e-6\n"
    model_fit::points $dir
} -returnCodes error -match glob -result {garbled value*}

test points-unequal-tables {tables of unequal length fail} -body {
    set dir [file join [temporaryDirectory] fit_unequal]
    write_tables $dir $known
    bench::write [file join $dir fit_0_3.dat] "temp v i\n -40 0.7 3e-6\n"
    model_fit::points $dir
} -returnCodes error -match glob -result {the fit tables have unequal lengths}

# PARAMETER FILE
test parameter-text {every parameter is written, with the generator named} -body {
    set text [model_fit::parameter_text [dict replace $known R_INTERNAL_TC2 1e-6] 5.43 "a generator"]
    list [regexp {Generated by a generator} $text] [regexp -all {\n\.[A-Z_0-9]+\(} $text] \
        [regexp {\.WAKE_US\(5\.43\)$} [string trim $text]] [regexp {\.RATIO_13\(3\),} $text]
} -result {1 13 1 1}

# MODEL IN ICARUS
# The first window of 256 cycles from a clear: the count is the number of reference subtractions
# of a first-order loop whose state starts at zero, as worked out here apart from the model.
proc loop_count {x cycles} {
    set state 0.0
    set bit 0
    set count 0
    for {set k 0} {$k < $cycles} {incr k} {
        set count [expr {$count + $bit}]
        set state [expr {$state + $x - $bit}]
        set bit [expr {$state > 0}]
    }
    return $count
}

test model-count-known {the model's 256-cycle count equals the loop worked out apart} -body {
    set dir [file join [temporaryDirectory] model_count]
    file mkdir $dir
    model_run::write_parameters [file join $dir therm_analog_params.svh] [dict replace $known R_INTERNAL_TC2 0.0] 5.0 test
    lassign [model_fit::delta_vbe $known 60 0] dv13 dv310
    set x [expr {12.0 * $dv310 / 1.2}]
    list [model_run::count $root $dir 512 60 0] [loop_count $x 256] [format %.2f [expr {256 * $x}]]
} -result {92 92 91.48}

test model-count-resistance {100 Ohm moves the D310 count by 256 x 12 x 700 uV / 1.2 V} -body {
    set dir [file join [temporaryDirectory] model_count]
    expr {[model_run::count $root $dir 512 60 0 100] - [model_run::count $root $dir 512 60 0]}
} -result 2

# The first three parts of a chopped conversion, worked out apart from the model in the model's own
# units and order of operations: D310 and D13 in chop state 0, then D13 in state 1, where the step
# is taken off, the reference is added when the comparator's bit is 0, and that bit is counted
# inverted. Each part starts from a clear, with the bit the comparator held from the part before.
# vos is the converter's offset, added in both states.
proc chopped_counts {dv310 dv13 cycles vos} {
    set bit 0
    set counts {}
    foreach step [list $dv310 $dv13 $dv13] chop {0 0 1} {
        set state 0.0
        set count 0
        for {set k 0} {$k < $cycles} {incr k} {
            if {$chop} {
                set count [expr {$count + !$bit}]
                set state [expr {$state - 12.0 * $step + 12.0 * $vos + ($bit ? 0.0 : 1.2)}]
            } else {
                set count [expr {$count + $bit}]
                set state [expr {$state + 12.0 * $step + 12.0 * $vos - ($bit ? 1.2 : 0.0)}]
            }
            set bit [expr {$state > 0}]
        }
        lappend counts $count
    }
    return $counts
}

test model-count-chop {the model's D13 parts in both chop states equal the loop worked out apart} -body {
    set dir [file join [temporaryDirectory] model_count]
    lassign [model_fit::delta_vbe $known 60 0] dv13 dv310
    set model [lmap window {1 2} {model_run::count $root $dir 512 60 $window}]
    list $model [lrange [chopped_counts $dv310 $dv13 256 0.0] 1 2] \
        [format %.2f [expr {256 * 12.0 * $dv13 / 1.2}]]
} -result {{83 83} {83 83} 83.10}

# 2 mV, dV-referred, is 256 x 12 x 2 mV / 1.2 V = 5.12 counts a part, up in state 0 and down in
# state 1, so the D13 sum moves by at most one count (166 with and without the offset).
test model-count-offset {a converter offset moves the two D13 parts apart and leaves their sum} -body {
    set dir [file join [temporaryDirectory] model_offset]
    file mkdir $dir
    model_run::write_parameters [file join $dir therm_analog_params.svh] $known 5.0 test
    set path [file join $dir therm_analog_params.svh]
    bench::write $path "[measure::read_text $path],\n.OFFSET_V(2e-3)"
    lassign [model_fit::delta_vbe $known 60 0] dv13 dv310
    set model [lmap window {1 2} {model_run::count $root $dir 512 60 $window}]
    list $model [lrange [chopped_counts $dv310 $dv13 256 2e-3] 1 2]
} -result {{88 78} {88 78}}

test model-count-no-parameters {a run folder without parameters fails} -body {
    set dir [file join [temporaryDirectory] model_empty]
    file mkdir $dir
    model_run::count $root $dir 512 25 0
} -returnCodes error -match glob -result {no model parameters*}

foreach name {fit_known fit_missing fit_garbled fit_unequal model_count model_offset model_empty} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
